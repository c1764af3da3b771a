"""Generator of xschem/wur_det.sch; run by `make schematics`. Each device's size and its reason are here."""
import sys
sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
from gen_sch import write

N = lambda name, d, g, s, b, attrs, why: dict(kind="nmos", name=name, conn=dict(D=d, G=g, S=s, B=b), attrs=attrs, why=why)
P = lambda name, s, g, d, b, attrs, why: dict(kind="pmos", name=name, conn=dict(S=s, G=g, D=d, B=b), attrs=attrs, why=why)
R = lambda name, a, b, attrs, why: dict(kind="rppd", name=name, conn={"1": a, "2": b}, attrs=attrs, why=why)
C = lambda name, p, m, attrs, why: dict(kind="cmim", name=name, conn=dict(PLUS=p, MINUS=m), attrs=attrs, why=why)
W = lambda name, p, m, val, why: dict(kind="capa", name=name, conn=dict(p=p, m=m), attrs="value=%s" % val, why="wire-load estimate, " + why)

pins = [("AVDD", "iopin"), ("AVSS", "iopin"), ("RFIN", "ipin"), ("VDET", "opin"),
        ("IDET1", "ipin"), ("IDET2", "ipin"), ("EN", "ipin")]
dev = [
    P("MPI", "AVDD", "EN", "ENBL", "AVDD", "w=0.3u l=0.5u ng=1 m=1", "local inverter EN -> ENBL; static, long L keeps its leakage small"),
    N("MNI", "ENBL", "EN", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "local inverter pull-down; minimum L leaks least here (halo: 0.5 nA off at fast_hot against 5.6 nA at L 0.5u)"),
    P("MPB", "AVDD", "ENBL", "VB1", "AVDD", "w=0.3u l=0.5u ng=1 m=1", "stage-1 gate bias = AVDD when on; carries no DC current, so minimum W and L 0.5u for low off leakage"),
    N("MNB", "VB1", "ENBL", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "pulls the stage-1 bias, so M1's gate, to AVSS when off"),
    P("MPH", "AVDD", "ENBL", "NDD", "AVDD", "w=2u l=0.5u ng=1 m=1", "drain header of the followers: off when EN is low, since the low-Vt followers leak ~180 nA each at fast_hot with Vgs = 0; 2u/0.5u drops < 10 mV at 2 uA and leaks ~1 nA off"),
    C("CD", "NDD", "AVSS", "w=18e-6 l=18e-6 m=1", "~490 fF: holds the followers' drains at RF ground behind the header (without it the drains ride on the RF and the detector lost 20% of its step and detuned the match)"),
    N("M1", "NDD", "G1", "VS1", "AVSS", "w=8u l=0.5u ng=1 m=1", "stage-1 self-mixing follower: W/L 16 keeps 1 uA in weak inversion (n ~ 1.25, kappa ~ 0.8); L 0.5u for less gate cap than longer L"),
    N("M2", "NDD", "G2", "VDET", "AVSS", "w=8u l=0.5u ng=1 m=1", "stage-2 follower, same as M1 so both shifts follow the same law"),
    R("R1", "VB1", "G1", "w=0.5e-6 l=190e-6 b=0 m=1 body=AVSS", "~100 kOhm gate bias: RF loss small against the coil (reflects ~25 Ohm series), thermal noise 40 nV/rtHz, tau with 170 fF ~ 17 ns"),
    R("R2", "VS1", "G2", "w=0.5e-6 l=190e-6 b=0 m=1 body=AVSS", "~100 kOhm: biases stage 2 from stage 1's output so the shifts add; same RF loss and noise as R1"),
    C("CC1", "G1", "RFIN", "w=10e-6 l=10e-6 m=1", "150 fF RF coupling: ~6x the gate's own load, so ~85% of RFIN reaches the gate; bottom plate on RFIN"),
    C("CC2", "G2", "RFIN", "w=10e-6 l=10e-6 m=1", "150 fF RF coupling for stage 2, as CC1"),
    C("CS1", "VS1", "AVSS", "w=18e-6 l=18e-6 m=1", "~490 fF RF ground of stage-1 source: 0.4 kOhm at 868 MHz against 1/gm ~ 32 kOhm; envelope pole gm/C ~ 10 MHz"),
    C("CS2", "VDET", "AVSS", "w=18e-6 l=18e-6 m=1", "~490 fF RF ground at VDET, as CS1; the amplifier's C_in adds to it"),
    N("MD1", "IDET1", "IDET1", "AVSS", "AVSS", "w=4u l=4u ng=1 m=1", "diode for IDET1 (250 nA): its flicker noise is copied 4x into the sink, so 16 um^2; L 4u also cuts the drain-induced error of the 1:4 copy"),
    N("MS1", "VS1", "IDET1", "AVSS", "AVSS", "w=4u l=4u ng=1 m=4", "stage-1 sink 4 x 250 nA = 1 uA: shot noise at VDET ~ 1/sqrt(I), 2 x 1 uA fits the 4 uA budget"),
    N("MD2", "IDET2", "IDET2", "AVSS", "AVSS", "w=4u l=4u ng=1 m=1", "diode for IDET2 (250 nA), as MD1"),
    N("MS2", "VDET", "IDET2", "AVSS", "AVSS", "w=4u l=4u ng=1 m=4", "stage-2 sink 1 uA, as MS1"),
    N("MOFF1", "IDET1", "ENBL", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "off: pulls the stage-1 mirror gate to AVSS"),
    N("MOFF2", "IDET2", "ENBL", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "off: pulls the stage-2 mirror gate to AVSS"),
    N("MOFF3", "VS1", "ENBL", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "off: holds VS1 (and through R2 stage 2's gate) at AVSS; minimum L leaks least when on"),
    N("MOFF4", "VDET", "ENBL", "AVSS", "AVSS", "w=0.3u l=0.13u ng=1 m=1", "off: holds VDET at AVSS"),
    W("CW1", "RFIN", "AVSS", "10f", "50 um from pad to the two coupling caps"),
    W("CW2", "G1", "AVSS", "2f", "10 um"),
    W("CW3", "G2", "AVSS", "2f", "10 um"),
    W("CW4", "VS1", "AVSS", "3f", "15 um"),
    W("CW5", "VDET", "AVSS", "5f", "25 um to the amplifier's C_in"),
    W("CW6", "IDET1", "AVSS", "10f", "50 um from the bias cell"),
    W("CW7", "IDET2", "AVSS", "10f", "50 um from the bias cell"),
    W("CW8", "VB1", "AVSS", "2f", "10 um"),
    W("CW9", "ENBL", "AVSS", "2f", "10 um"),
    W("CW10", "NDD", "AVSS", "3f", "15 um to both follower drains"),
]
notes = [
    "wur_det: two stacked gate-biased NMOS self-mixing source followers in weak inversion.",
    "Each gate takes RF from RFIN through its cap_cmim and DC through an rppd; stage 2 is biased from stage 1's source,",
    "so the rectified shifts add: dV = (1 + kappa) kappa^2 Vg^2 / (4 U_T). VDET = AVDD - Vgs(M1) - Vgs(M2), about 0.65 V at tt.",
    "Supply current ~2 x 1.4 uA + the two 250 nA mirror inputs. EN low: header MPH off; gates, mirrors, VS1 and VDET at AVSS.",
]
write(sys.argv[1], "wur_det", pins, dev, notes)
