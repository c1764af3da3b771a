"""Generator of xschem/wur_amp.sch; run by `make schematics`. Each device's size and its reason are here."""
import sys
sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
from gen_sch import write

N = lambda name, d, g, s, b, attrs, why: dict(kind="nmos", name=name, conn=dict(D=d, G=g, S=s, B=b), attrs=attrs, why=why)
P = lambda name, s, g, d, b, attrs, why: dict(kind="pmos", name=name, conn=dict(S=s, G=g, D=d, B=b), attrs=attrs, why=why)
C = lambda name, p, m, attrs, why: dict(kind="cmim", name=name, conn=dict(PLUS=p, MINUS=m), attrs=attrs, why=why)
W = lambda name, p, m, val, why: dict(kind="capa", name=name, conn=dict(p=p, m=m), attrs="value=%s" % val, why="wire-load estimate, " + why)
S = dict(arg.split("=") for arg in sys.argv[2:])
g = lambda k, d: S.get(k, d)

pins = [("AVDD", "iopin"), ("AVSS", "iopin"), ("VDET", "ipin"), ("VCTRL", "opin"), ("VREF", "ipin"),
        ("IAMP", "iopin"), ("PRESET", "ipin"), ("EN", "ipin")]
dev = [
    P("MPI1", "AVDD", "EN", "ENBA", "AVDD", "w=0.3u l=0.5u ng=1 m=1", "local inverter EN -> ENBA; static, long L for low leakage"),
    N("MNI1", "ENBA", "EN", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "local inverter pull-down; minimum L leaks least (halo)"),
    P("MPI2", "AVDD", "PRESET", "PRESETB", "AVDD", "w=0.3u l=0.5u ng=1 m=1", "PRESET -> PRESETB for the dummies; L 0.5u: it is off while powered down; a few ns of delay is harmless"),
    N("MNI2", "PRESETB", "PRESET", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "inverter pull-down"),
    P("MPD", "AVDD", "IAMP", "IAMP", "AVDD", "w=2u l=2u ng=1 m=1", "diode for IAMP (250 nA sunk by wur_bias); L 2u for matching to the tail"),
    P("MPT", "AVDD", "IAMP", "TAIL", "AVDD", "w=2u l=%s ng=1 m=%s" % (g("lt", "2u"), g("mt", "8")), "tail = %s x 250 nA = 2 uA: 1 uA a side gives GBW ~8 MHz, closed-loop low-pass ~0.4 MHz; unit of MPD so the ratio holds" % g("mt", "8")),
    P("MP1", "TAIL", "VP", "ND1", "TAIL", "w=%s l=%s ng=1 m=1" % (g("wp", "4u"), g("lp", "1.5u")), "input (+) at VP. 4u/1.5u: gate area kept small because its tunnelling leakage (~0.25 pA/um^2 at tt, ~7x at fast_hot) flows through the pseudo-resistor and sets the high-pass; L 1.5u for V_A ~ 12 V; bulk at the common source, own well"),
    P("MP2", "TAIL", "VX", "ND2", "TAIL", "w=%s l=%s ng=1 m=1" % (g("wp", "4u"), g("lp", "1.5u")), "input (-) at the virtual ground VX, matched to MP1 (common-centroid in layout)"),
    P("MPC1", "ND1", "AVSS", "NC", "ND1", "w=%s l=%s ng=1 m=1" % (g("wpc", "4u"), g("lpc", "1u")), "PMOS cascode of MP1, gate on AVSS: its source sits |Vgs| ~0.35 V above ground, leaving the pair ~0.25 V of Vsd; own well"),
    P("MPC2", "ND2", "AVSS", "VCTRL", "ND2", "w=%s l=%s ng=1 m=1" % (g("wpc", "4u"), g("lpc", "1u")), "PMOS cascode of MP2: lifts the PMOS side's output resistance (the pair alone has V_A ~12 V), matched to MPC1"),
    N("MN1", "NS1", "NC", "AVSS", "AVSS", "w=%s l=%s ng=1 m=1" % (g("wn", "16u"), g("ln", "4u")), "mirror input, 16u/4u: weak inversion at 1 uA so ~0.12 V of Vds keeps it saturated under the cascode; 64 um^2 for flicker noise (the pair's is still larger) and matching"),
    N("MNC1", "NC", "VCAS", "NS1", "AVSS", "w=%s l=%s ng=1 m=1" % (g("wc1", "16u"), g("lc1", "1u")), "cascode of the mirror input, so MN1 sees the same Vds as MN2 (no systematic offset)"),
    N("MN2", "NS2", "NC", "AVSS", "AVSS", "w=%s l=%s ng=1 m=1" % (g("wn", "16u"), g("ln", "4u")), "mirror output, matched to MN1"),
    N("MNC2", "VCTRL", "VCAS", "NS2", "AVSS", "w=%s l=%s ng=1 m=1" % (g("wc1", "16u"), g("lc1", "1u")), "output cascode 16u/1u (weak inversion, Vgs ~0.18 V): the kit NMOS has V_A of only 1.5 to 3 V near Vds = 0.25 V at any L, so a plain mirror gives ~35 dB; with the cascode A0 ~ 43 dB at tt, limited by the 0.12 V left to it under VCTRL = VREF"),
    P("MPCB", "AVDD", "IAMP", "VCAS", "AVDD", "w=2u l=2u ng=1 m=1", "cascode-bias branch: 250 nA, a unit of MPD"),
    N("MNCB", "VCAS", "VCAS", "AVSS", "AVSS", "w=%s l=%s ng=1 m=1" % (g("wcb", "1u"), g("lcb", "8u")), "cascode-bias diode 1u/8u at 250 nA: VCAS ~0.30 V = Vgs(MNC) + ~0.12 V for MN1/MN2, tracking the NMOS corners"),
    N("MOFFC", "VCAS", "ENBA", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "off: pulls VCAS to AVSS"),
    P("MPR1", "VX", "VCTRL", "VCTRL", "VCTRL", "w=%s l=%s ng=1 m=1" % (g("wr1", "0.15u"), g("lr1", "4u")), "pseudo-resistor half, 0.15u/4u (least I_0): gate and well on VCTRL, conducts exponentially when VX rises above VCTRL; its conductance at rest is set by the pA of gate leakage it carries"),
    P("MPR2", "VCTRL", "VX", "VX", "VX", "w=%s l=%s ng=1 m=1" % (g("wr", "0.15u"), g("lr", "4u")), "other half, antiparallel to MPR1 (gate and well on VX): exponential the other way, so the element is symmetric"),
    C("CFB", "VX", "VCTRL", "w=%s l=%s m=1" % (g("wc", "12e-6"), g("wc", "12e-6")), "C_fb = one 12x12 um unit, 218 fF: the input pair's gate leakage divided by C_fb sets the high-pass (80 Hz at tt), so it is large; top plate on the virtual ground"),
    C("CIN", "VX", "VDET", "w=%s l=%s m=20" % (g("wc", "12e-6"), g("wc", "12e-6")), "C_in = 20 units of C_fb: gain 20 set by a unit ratio; blocks VDET's DC"),
    N("MSW", "VX", "PRESET", "VCTRL", "AVSS", "w=%s l=0.13u ng=1 m=1" % g("wsw", "0.6u"), "preset switch: unity feedback, VCTRL -> VREF; small so its charge is small, R_on ~ 2 kOhm keeps the preset-mode pole with C_in far above the loop's crossing"),
    N("MDM", "VX", "PRESETB", "VX", "AVSS", "w=%s l=0.13u ng=1 m=1" % g("wdm", "0.3u"), "half-size dummy, drain and source on VX: takes back the half of MSW's channel charge that lands on VX at release"),
    N("MSWEN", "VX", "ENBA", "VCTRL", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "off: ties VX to VCTRL (pulled low), so no gate floats even if PRESET were low"),
    P("MPR3", "VP", "VREF", "VREF", "VREF", "w=%s l=%s ng=1 m=1" % (g("wr1", "0.15u"), g("lr1", "4u")), "+ side copy of MPR1: MP1's gate leakage (~pA, as MP2's) drops the same voltage here as MP2's does across MPR1/MPR2, so VCTRL rests at VREF, not a leakage offset below it"),
    P("MPR4", "VREF", "VP", "VP", "VP", "w=%s l=%s ng=1 m=1" % (g("wr", "0.15u"), g("lr", "4u")), "+ side copy of MPR2"),
    C("CP", "VP", "AVSS", "w=%s l=%s m=21" % (g("wc", "12e-6"), g("wc", "12e-6")), "C_in + C_fb (21 units) on the + input: the charge MSWP leaves on VP then moves VCTRL as much as MSW's on VX, in the opposite sense, so they cancel; also filters VREF"),
    N("MSWP", "VP", "PRESET", "VREF", "AVSS", "w=%s l=0.13u ng=1 m=1" % g("wsw", "0.6u"), "+ side copy of MSW: presets VP to VREF (and charges CP at power-up in ns)"),
    N("MDMP", "VP", "PRESETB", "VP", "AVSS", "w=%s l=0.13u ng=1 m=1" % g("wdm", "0.3u"), "+ side copy of the half-size dummy"),
    N("MSWPEN", "VP", "ENBA", "VREF", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "+ side copy of MSWEN (same leakage and load on VP as on VX)"),
    P("MOFFT", "AVDD", "EN", "IAMP", "AVDD", "w=0.3u l=0.13u ng=1 m=1", "off: pulls the tail mirror's gate to AVDD"),
    N("MOFFN", "NC", "ENBA", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "off: pulls the NMOS mirror's gate to AVSS"),
    N("MOFFO", "VCTRL", "ENBA", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "off: pulls VCTRL low; minimum L leaks least on VCTRL when listening (halo)"),
    W("CW1", "VX", "AVSS", "3f", "15 um of virtual-ground route"),
    W("CW11", "VP", "AVSS", "3f", "15 um, as VX"),
    W("CW2", "VCTRL", "AVSS", "5f", "25 um inside the cell"),
    W("CW3", "NC", "AVSS", "2f", "10 um"),
    W("CW10", "VCAS", "AVSS", "2f", "10 um"),
    W("CW4", "TAIL", "AVSS", "3f", "15 um"),
    W("CW12", "ND1", "AVSS", "1f", "5 um"),
    W("CW13", "ND2", "AVSS", "1f", "5 um"),
    W("CW5", "IAMP", "AVSS", "10f", "50 um from the bias cell"),
    W("CW6", "VREF", "AVSS", "10f", "50 um from the bias cell"),
    W("CW8", "PRESETB", "AVSS", "2f", "10 um"),
    W("CW9", "ENBA", "AVSS", "2f", "10 um"),
]
notes = [
    "wur_amp: inverting capacitive-feedback amplifier, gain C_in/C_fb = 20, around a PMOS-input current-mirror OTA.",
    "VX is the virtual ground (OTA - input); VP (+ input) is VREF through a matched pseudo-resistor and C_in + C_fb, so gate leakage and switch charge cancel; PRESET closes MSW and MSWP",
    "(unity feedback, VCTRL -> VREF) with the half-size dummy MDM on VX. Feedback devices, by name: CFB MPR1 MPR2 MSW MDM MSWEN.",
    "OTA: PMOS pair MP1/MP2 with PMOS cascodes MPC1/MPC2 (gates on AVSS), low-voltage NMOS cascode mirror MN1/MNC1 -> MN2/MNC2 (VCAS from MNCB).",
    "Supply current: 2 uA tail + 2 x 250 nA (IAMP diode, cascode bias) = 2.5 uA. EN low: tail gate at AVDD; NC, VCAS, VCTRL, VX at AVSS; VP at VREF.",
]
write(sys.argv[1], "wur_amp", pins, dev, notes)
