"""Generator of xschem/wur_bias.sch; run by `make schematics`. Each device's size and its reason are here."""
import sys
from schlib import Sch

OUT = sys.argv[1]
RL = "55.5u"   # rppd segment length (10 segments, b=9)
K = 16       # M2 = K/2 x M1 (M1 is m=2): ratio 8

s = Sch("wur_bias", [
    "wur_bias: weak-inversion beta multiplier on rppd: I_REF = VR / RB = 250 nA at tt (VR = 72 mV across RB, 290 kOhm at typ).",
    "M2 (8 x M1) has its bulk at AVSS and its source at VR, so ideally VR = U_T ln 8 = 54 mV; M2's higher drain voltage (DIBL) and M1's moderate inversion add 18 mV.",
    "Start-up: CS couples the EN edge (or the supply ramp with EN high) onto X; MS then drives current from PG into NG;",
    "MK discharges X as soon as NG rises, so the start-up carries no current once started. MSB breaks the M2 branch in power-down.",
    "Outputs: IDET1, IDET2, IOSC source 250 nA (PMOS copies of MPB); IAMP sinks 250 nA (NMOS copy of M1); VREF is the diode replica",
    "of the oscillator's VCTRL device MCTL (2u/2u, source at AVSS) fed with its quiescent 93.75 nA, filtered by CVR (about 0.6 pF).",
    "EN low / ENB high: PG at AVDD, NG, X and VREF at AVSS; every current path holds an off PMOS or two stacked off NMOS.",
])
for kind, lab in [("iopin", "AVDD"), ("iopin", "AVSS"), ("ipin", "EN"), ("ipin", "ENB"), ("opin", "IDET1"),
                  ("opin", "IDET2"), ("opin", "IAMP"), ("opin", "IOSC"), ("opin", "VREF")]:
    s.pin(kind, lab)

s.newrow("Beta multiplier core")
s.pmos("MPB", "PG", "PG", "AVDD", "2u", "4u",
       why="PMOS diode of the core; W/L = 0.5 puts 250 nA in moderate inversion (|Vgs| about 0.55 V) for a mirror that matches to about 1% sigma; L = 4u for low Early error")
s.pmos("MPA", "NG", "PG", "AVDD", "2u", "4u", why="copy of MPB feeding M1, same size for a 1:1 mirror")
s.nmos("M1", "NG", "NG", "AVSS", "4u", "2u", m=2,
       why="unit NMOS diode, W/L = 4 total: weak inversion at 250 nA (Vgs about 0.18 V); L = 2u keeps DIBL small")
s.nmos("M2", "PGD", "NG", "VR", "4u", "2u", m=K,
       why="8 x M1 (m copies share a draw, their sigma is that of the whole area); bulk at AVSS gives VR = U_T ln 8 = 54 mV")
s.pmos("MSB", "PGD", "ENB", "PG", "2u", "0.5u",
       why="series switch in the M2 branch: on (Vsd < 10 mV) when enabled; off in power-down so the leaky M2 (W/L = 32) sees no drain voltage")
s.rppd("RB", "VR", "AVSS", "0.5u", RL, 9,
       why="beta-multiplier resistor, 10 segments of 0.5u x %s (about 1100 squares, 290 kOhm at typ): sets I_REF = VR/RB; the bench reads VR" % RL)

s.newrow("Start-up (no current once started) and power-down")
s.cmim("CS", "X", "EN", "7u", "7u",
       why="start-up kick, about 75 fF: couples the EN edge (or the supply ramp with EN high) onto X; top plate on the quiet node X")
s.nmos("MS", "PGD", "X", "NG", "0.5u", "1u", why="start-up device: while X is high it draws current through MPB and feeds it into M1, leaving the zero-current state")
s.nmos("MK", "X", "NG", "AVSS", "1u", "1u", why="kills the kick: discharges X once NG rises, then carries no current since nothing else feeds X")
s.nmos("MXR", "X", "ENB", "AVSS", "0.3u", "0.5u", why="holds X at AVSS while disabled")
s.pmos("MPG", "PG", "EN", "AVDD", "0.3u", "0.5u", why="power-down: PG to AVDD turns off every PMOS copy")
s.nmos("MNG", "NG", "ENB", "AVSS", "0.3u", "0.5u", why="power-down: NG to AVSS turns off M1, M2 and the IAMP copy")

s.newrow("Outputs")
s.pmos("MD1", "IDET1", "PG", "AVDD", "2u", "4u", why="IDET1 source, 1:1 copy of MPB, 250 nA into the detector's NMOS diode (0.2 to 0.4 V)")
s.pmos("MD2", "IDET2", "PG", "AVDD", "2u", "4u", why="IDET2 source, 1:1 copy of MPB")
s.pmos("MDO", "IOSC", "PG", "AVDD", "2u", "4u", why="IOSC source, 1:1 copy of MPB, into the oscillator's NMOS diode")
s.pmos("MIA", "NI2", "PG", "AVDD", "2u", "8u", why="half copy of MPB (125 nA) feeding the IAMP mirror's stacked diodes")
s.nmos("MNIC", "NI2", "NI2", "NI", "2u", "1u",
       why="cascode diode stacked on MNI: its gate NI2 biases MAC so that MA's drain sits at MNI's drain; wide for a low Vgs (about 0.2 V), keeping IAMP's compliance near 0.45 V")
s.nmos("MNI", "NI", "NI", "AVSS", "0.5u", "8u",
       why="IAMP mirror diode in strong inversion (W/L = 1/16, Vgs about 0.35 V) for matching; uncascoded, DIBL made a weak-inversion copy read 1.5x and this one 1.2x")
s.nmos("MA", "IAS2", "NI", "AVSS", "0.5u", "8u", m=2, why="IAMP sink, 2 x MNI = 250 nA")
s.nmos("MAC", "IAS", "NI2", "IAS2", "2u", "1u", m=2, why="cascode of MA, 2 x MNIC: holds MA's drain at MNI's drain whatever the amplifier's diode voltage")
s.nmos("MAS", "IAMP", "EN", "IAS", "1u", "0.5u",
       why="series switch: on (a few mV) when enabled; in power-down it stacks under the off cascode so the IAMP branch leaks little")
s.nmos("MNN", "NI", "ENB", "AVSS", "0.3u", "0.5u", why="power-down: NI to AVSS")
s.nmos("MNN2", "NI2", "ENB", "AVSS", "0.3u", "0.5u", why="power-down: NI2 to AVSS")
s.pmos("MR", "VREF", "PG", "AVDD", "1.43u", "8u", why="replica feed: 0.375 x MPB = 93.75 nA, MCTL's rest share of the 125 nA control leg (the floor carries the rest); W trimmed from 1.5u, which read 5 percent high (narrow width)")
s.nmos("MREP", "VREF", "VREF", "AVSS", "2u", "2u", why="replica of the oscillator's MCTL (same W/L, source at AVSS): its Vgs at 93.75 nA is VREF")
s.cmim("CVR", "VREF", "AVSS", "20u", "20u", why="VREF filter, about 0.6 pF against 1/gm(MREP) of about 370 kOhm: pole near 0.7 kHz, below the chip band")
s.nmos("MNV", "VREF", "ENB", "AVSS", "0.3u", "0.5u", why="power-down: VREF to AVSS")

s.newrow("Wire loads, 0.2 fF/um of route")
for name, net, val, why in [("CW1", "PG", "4f", "20 um, PG to six PMOS gates"), ("CW2", "NG", "3f", "15 um, NG to M1, M2, MA, MK"),
                            ("CW3", "VR", "1f", "5 um"), ("CW4", "PGD", "1f", "5 um"), ("CW5", "X", "1f", "5 um"),
                            ("CW6", "IDET1", "10f", "50 um to the detector"), ("CW7", "IDET2", "10f", "50 um to the detector"),
                            ("CW8", "IOSC", "10f", "50 um to the oscillator"), ("CW9", "IAMP", "10f", "50 um to the amplifier"), ("CW11", "NI", "1f", "5 um"), ("CW12", "NI2", "1f", "5 um"),
                            ("CW10", "VREF", "10f", "50 um to the amplifier")]:
    s.wire(name, net, val, why)
s.write(OUT)
