"""Generator of xschem/wur_osc.sch; run by `make schematics`. Each device's size and its reason are here."""
import sys
from schlib import Sch

OUT = sys.argv[1]
# ring sizing (tuned for f0 = 5 MHz at tt)
PSW_W, PSW_L = "0.6u", "0.2u"
NSW_W, NSW_L = "0.3u", "0.2u"

s = Sch("wur_osc", [
    "wur_osc: five-stage current-starved ring. VCTRL is the gate of MCTL (2u/2u, weak inversion), the one NMOS starving device.",
    "I(MCTL) + I(MFL) (93.75 + 31.25 nA at rest) flows through MCC and MPM into the PMOS diode MPD; PB starves each stage's PMOS",
    "(MPS, 2.2 x MPD) and, through MPN and the diode MNB, each stage\x27s NMOS (MNS, 4 x MNB): about 275 nA a stage at rest, f0 = 5 MHz at tt.",
    "f follows I(MCTL) + I(MFL), so df/f = 0.75 gm/I of MCTL at rest (2.3 %/mV at tt). MCTL's rest current is set by VREF, its diode replica in wur_bias.",
    "Floor: MFL, a fixed mirror of IOSC in parallel with MCTL (0.25 x rest current at any VCTRL). Ceiling: MPM in series under MPD,",
    "its gate VCP from the replica stack MPC1/MPC2 at 1/8 of MPD's W/L fed about 64 nA: the leg saturates near 3.7 x rest (f = 4 f0) without",
    "degenerating MCTL (a series NMOS limiter at its source would have cost 20 percent of the gain). MCC (gate IOSC, a stacked diode)",
    "holds MCTL's drain near VREF, where its replica sits: this kit's NMOS read 25 to 40 percent more current at 0.7 V drain than at 0.2 V.",
    "Taps: NAND(node, EN) with long L (small crowbar on the slow ring edges), then an inverter: TAP = node AND EN, low when EN is low.",
    "EN low: PB, VCM, VCP at AVDD; IOSC, NO1, NB at AVSS; RING0 and RING2 high, RING1, RING3, RING4 low (one conflict: a clean start).",
])
for kind, lab in [("iopin", "AVDD"), ("iopin", "AVSS"), ("ipin", "VCTRL"), ("ipin", "IOSC"), ("ipin", "EN"), ("opin", "TAP[4:0]")]:
    s.pin(kind, lab)

s.newrow("IOSC input, control leg with floor and ceiling")
s.nmos("MNIO1", "NO1", "NO1", "AVSS", "4u", "2u", m=2, why="IOSC diode, the same device as M1 in wur_bias (Vgs about 0.16 V at 250 nA): gate line of the floor and of the ceiling's replica")
s.nmos("MNIO2", "IOSC", "IOSC", "NO1", "4u", "1u", m=2, why="stacked diode: IOSC = NO1 + Vgs, about 0.33 V, the gate of the cascodes MCC and MNCC")
s.nmos("MCTL", "CTLD", "VCTRL", "AVSS", "2u", "2u",
       why="the VCTRL starving device: W/L = 1 keeps its quiescent 93.75 nA in weak inversion (gm/I = 29 /V at tt); VCTRL is its gate only; same W/L as MREP in wur_bias")
s.nmos("MFL", "CTLD", "NO1", "AVSS", "1.34u", "2u", why="floor: 31.25 nA = 0.25 x the leg\x27s rest current whatever VCTRL does; W/L 1/8 of the IOSC diode read 0.75 of that (narrow width), so W = 1.34u")
s.nmos("MCC", "CD", "IOSC", "CTLD", "4u", "1u",
       why="cascode, half of MNIO2 at half its current: holds CTLD near NO1, about VREF, so MCTL sees its replica's drain voltage")
s.pmos("MPM", "CD", "VCP", "PB", "2u", "0.5u", m=2,
       why="ceiling: in series with MPD; saturates when the leg reaches about 8 x the replica current (3.7 x rest at tt, where f reaches 4 f0); below that a near-zero drop")
s.pmos("MPD", "PB", "PB", "AVDD", "2u", "0.5u", m=2,
       why="PMOS diode of the control current (125 nA at rest), W/L = 8 for a low Vsg (0.30 V) so that two Vsg fit under AVDD at slow_cold")
s.pmos("MPC1", "VCM", "VCM", "AVDD", "0.5u", "0.5u", why="ceiling replica of MPD at 1/8 of its W/L")
s.pmos("MPC2", "VCP", "VCP", "VCM", "0.5u", "0.5u", why="ceiling replica of MPM (same body effect: bulk at AVDD, source one Vsg down): VCP = AVDD - 2 Vsg at 1 uA density")
s.nmos("MNCC", "VCP", "IOSC", "VCS", "0.5u", "0.25u", why="cascode of MNCS (W/L 2, near the current density of MNIO2): holds MNCS\x27s drain near NO1 as in the IOSC diode")
s.nmos("MNCS", "VCS", "NO1", "VCF", "2.7u", "2u", why="ceiling replica current, about 64 nA: 2u gave 44 nA and a ceiling of 2.6x, 3.2u gave 78 nA and 4.6x")
s.nmos("MNCF", "VCF", "EN", "AVSS", "1u", "0.5u", why="footer: in power-down it stacks under the off MNCS so the pulled-up VCP leaks little")

s.newrow("Bias lines, power-down")
s.pmos("MPN", "NB", "PB", "AVDD", "2u", "0.5u", why="half of MPD: 62.5 nA into the NMOS diode MNB")
s.nmos("MNB", "NB", "NB", "AVSS", "0.5u", "0.5u", why="NMOS diode of the ring\x27s NMOS starving devices (1:4)")
s.pmos("MPEI", "ENBI", "EN", "AVDD", "0.3u", "0.13u", why="local inverter EN -> ENBI")
s.nmos("MNEI", "ENBI", "EN", "ENS", "0.15u", "1u", why="local inverter pull-down, two in series: stacked, they leak little while EN is low (one 0.15u/2u leaked 4.7 nA at fast_hot)")
s.nmos("MNEI2", "ENS", "EN", "AVSS", "0.15u", "1u", why="second device of the stacked pull-down")
s.pmos("MPBU", "PB", "EN", "AVDD", "0.3u", "0.5u", why="power-down: PB to AVDD (all PMOS starving devices, MPM off)")
s.pmos("MPCU1", "VCM", "EN", "AVDD", "0.3u", "0.5u", why="power-down: VCM to AVDD")
s.pmos("MPCU2", "VCP", "EN", "AVDD", "0.3u", "0.5u", why="power-down: VCP to AVDD")
s.nmos("MNBD", "NB", "ENBI", "AVSS", "0.15u", "0.3u", why="power-down: NB to AVSS; small gate: an lv NMOS gate at 1.32 V leaks about 5 nA/um2 at fast_hot")
s.nmos("MNO1D", "NO1", "ENBI", "AVSS", "0.15u", "0.3u", why="power-down: NO1 to AVSS, small gate")
s.nmos("MNIOD", "IOSC", "ENBI", "AVSS", "0.15u", "0.3u", why="power-down: IOSC to AVSS, small gate")

for i in range(5):
    inp, out = "RING%d" % ((i - 1) % 5), "RING%d" % i
    s.newrow("Stage %d: %s -> %s, tap TAP[%d]" % (i, inp, out, i))
    s.pmos("MPS%d" % i, "SP%d" % i, "PB", "AVDD", "1u", "0.37u", m=6, why="PMOS starving device, about 2.2 x MPD\x27s W/L (about 275 nA at rest, sets f0 = 5 MHz with the node load) at short L: less drain charge shared into %s at each edge" % out)
    s.pmos("MPW%d" % i, out, inp, "SP%d" % i, PSW_W, PSW_L, why="switching PMOS; its gate and the NMOS's set most of the next node's load")
    s.nmos("MNW%d" % i, out, inp, "SN%d" % i, NSW_W, NSW_L, why="switching NMOS")
    s.nmos("MNS%d" % i, "SN%d" % i, "NB", "AVSS", "2u", "0.5u", why="NMOS starving device, 4 x MNB (about 250 nA at rest, sets f0 with MPS): discharges %s" % out)
    if i in (0, 2):
        s.pmos("MPR%d" % i, out, "EN", "AVDD", "0.15u", "2u", why="power-down: %s high; long L, little leakage while on" % out)
        s.nmos("MNR%d" % i, out, "AVSS", out, "0.15u", "2u", why="dummy with source and drain on the node (no channel current) so every ring node carries one NMOS and one PMOS switch")
    else:
        s.nmos("MNR%d" % i, out, "ENBI", "AVSS", "0.15u", "0.5u", why="power-down: %s low; 0.5u: a 0.3u/0.13u switch leaked 19 nA at fast_hot with the node high, and a long gate leaks in power-down" % out)
        s.pmos("MPR%d" % i, out, "AVDD", out, "0.15u", "2u", why="dummy with source and drain on the node (no channel current), equal switch load")
    s.pmos("MPT%da" % i, "TB%d" % i, out, "AVDD", "0.15u", "2u", why="tap NAND: long L caps the crowbar current while %s slews" % out)
    s.pmos("MPT%db" % i, "TB%d" % i, "EN", "AVDD", "0.15u", "1u", why="tap NAND, EN input")
    s.nmos("MNT%da" % i, "TB%d" % i, out, "TM%d" % i, "0.15u", "1u", why="tap NAND pull-down; L = 1u: the weaker PMOS sets the crowbar, and a smaller gate loads the node less and leaks less in power-down")
    s.nmos("MNT%db" % i, "TM%d" % i, "EN", "AVSS", "0.15u", "4u", why="tap NAND footer, W/L = 1/27 for little leakage in power-down")
    s.pmos("MPT%dc" % i, "TAP[%d]" % i, "TB%d" % i, "AVDD", "0.3u", "0.5u", why="tap inverter: drives one stdcell input and the route")
    s.nmos("MNT%dc" % i, "TAP[%d]" % i, "TB%d" % i, "AVSS", "0.15u", "0.5u", why="tap inverter pull-down")

s.newrow("Wire loads, 0.2 fF/um of route")
wl = [("CW1", "PB", "6f", "30 um, PB along the ring"), ("CW2", "NB", "6f", "30 um, NB along the ring"),
      ("CW3", "VCTRL", "2f", "10 um"), ("CW4", "IOSC", "2f", "10 um inside the cell"), ("CW5", "NO1", "2f", "10 um"),
      ("CW6", "CTLD", "1f", "5 um"), ("CW7", "CD", "1f", "5 um"), ("CW8", "VCP", "1f", "5 um"), ("CW9", "ENBI", "4f", "20 um"), ("CW10", "ENS", "0.2f", "1 um")]
for i in range(5):
    wl.append(("CWR%d" % i, "RING%d" % i, "1f", "5 um, stage to stage and tap"))
    wl.append(("CWT%d" % i, "TAP[%d]" % i, "4f", "20 um to the stdcell"))
for name, net, val, why in wl:
    s.wire(name, net, val, why)
s.write(OUT)
