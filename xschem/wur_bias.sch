v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wur_bias: weak-inversion beta multiplier on rppd, 1 uA core, 0.5 uA detector references} -800 -1000 0 0 0.6 0.6 {}
T {I_REF = VR / RB = 1 uA at tt (VR = 72 mV across RB, about 70 kOhm at typ); the core runs at 4x an MPB unit's 250 nA so that its own noise, which every
copy carries, is a quarter in power (design review R25: the core led the noise at VDET). M2 (8 x M1) has its bulk at AVSS and its source at VR, so ideally
VR = U_T ln 8 = 54 mV; M2's higher drain voltage (DIBL) and M1's moderate inversion add 18 mV. MSB breaks the M2 branch in power-down.
Start-up: CS couples the EN edge (or the supply ramp with EN high) onto X; MS then drives current from PBIAS into NG; MK discharges X as
soon as NG rises, so the start-up carries no current once started. Outputs: IDET1 and IDET2 source 0.5 uA at tt (PMOS copies on PBIAS over
rhigh source degeneration, which divides their noise and PBIAS's; 0.34 / 0.84 uA at slow_cold / fast_hot), IOSC the ring's floor current;
PBIAS, the core's PMOS gate line, goes out to the amplifier, whose tail and cascode bias are PMOS copies of MPB at its 4u length; VREF is
the diode replica of the oscillator's VCTRL device MCTL fed 93.75 nA.
EN low / ENB high: PBIAS at AVDD turns every PMOS copy off; NG, X and VREF then sit at AVSS through their diodes and MXR; every current
path holds an off PMOS.} -800 -930 0 0 0.3 0.3 {}
C {iopin.sym} -800 -700 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -800 80 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -760 -390 0 0 {name=p3 lab=EN}
C {ipin.sym} -760 -250 0 0 {name=p4 lab=ENB}
C {opin.sym} 1020 -470 0 0 {name=p5 lab=IDET1}
C {opin.sym} 1260 -470 0 0 {name=p6 lab=IDET2}
C {opin.sym} 1500 -470 0 0 {name=p8 lab=IOSC}
C {opin.sym} 3600 -400 0 0 {name=p9 lab=VREF}
N -800 -700 3640 -700 {lab=AVDD}
N -800 80 480 80 {lab=AVSS}
N 480 80 3640 80 {lab=AVSS}
T {beta multiplier core} 40 -760 0 0 0.3 0.3 {}
T {start-up and power-down} -760 -760 0 0 0.3 0.3 {}
T {outputs: PMOS copies of MPB; PBIAS to the amplifier} 900 -760 0 0 0.3 0.3 {}
T {VREF: PMOS replica of the oscillator's MCTL} 2820 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 0 {name=MPB w=2u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {MPB: PMOS diode of the core, four 2u/4u units (the
copies' unit): 1 uA at the copies' Vsg (W/L 0.5 at
250 nA), so PBIAS is unchanged for the oscillator;
4x current: its noise at PBIAS, which MD1 and MD2
copy in step, a quarter in power (leading source at
VDET at 1x); L = 4u for low Early error} 60 -690 0 0 0.15 0.15 {}
N 480 -700 480 -630 {lab=AVDD}
N 480 -600 500 -600 {lab=AVDD}
N 500 -600 500 -630 {lab=AVDD}
N 500 -630 480 -630 {lab=AVDD}
N 40 -600 440 -600 {lab=PBIAS}
N 240 -600 240 -550 {lab=PBIAS}
N 240 -550 480 -550 {lab=PBIAS}
N 480 -570 480 -500 {lab=PBIAS}
N 480 -530 2700 -530 {lab=PBIAS}
C {lab_pin.sym} 860 -530 0 0 {name=l1 lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -600 0 1 {name=MPA w=2u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {MPA: copy of MPB feeding M1,
same four units for a 1:1 mirror} -300 -660 0 0 0.15 0.15 {}
N 0 -700 0 -630 {lab=AVDD}
N 0 -600 -20 -600 {lab=AVDD}
N -20 -600 -20 -630 {lab=AVDD}
N -20 -630 0 -630 {lab=AVDD}
N 0 -570 0 -330 {lab=NBIAS}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -300 0 1 {name=M1 w=4u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {M1: unit NMOS diode, W/L = 16 total:
weak inversion at 1 uA, the same NBIAS
as W/L 4 at 250 nA (amplifier tail, MR);
L = 2u keeps DIBL small} -200 -110 0 0 0.15 0.15 {}
N 0 -270 0 80 {lab=AVSS}
N 0 -300 -20 -300 {lab=AVSS}
N -20 -300 -20 -270 {lab=AVSS}
N -20 -270 0 -270 {lab=AVSS}
N 40 -300 440 -300 {lab=NBIAS}
N 240 -300 240 -360 {lab=NBIAS}
N 240 -360 0 -360 {lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -300 0 0 {name=M2 w=4u l=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
T {M2: 8 x M1, W/L 128 (m copies
share a draw, their sigma is that
of the whole area); bulk at AVSS
gives VR = U_T ln 8 = 54 mV} 490 -250 0 0 0.15 0.15 {}
N 480 -300 540 -300 {lab=AVSS}
C {lab_pin.sym} 540 -300 0 1 {name=l3 lab=AVSS}
N 480 -270 480 20 {lab=VR}
C {lab_pin.sym} 480 -200 0 0 {name=l4 lab=VR}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -470 0 0 {name=MSB w=2u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -470 0 0 {name=l5 lab=ENB}
T {MSB: series switch in the M2 branch: on
(Vsd < 10 mV at 1 uA, four units) when
enabled; off in power-down so the leaky
M2 (W/L = 128) sees no drain voltage} 20 -540 0 0 0.15 0.15 {}
N 480 -470 540 -470 {lab=AVDD}
C {lab_pin.sym} 540 -470 0 1 {name=l6 lab=AVDD}
N 480 -440 480 -330 {lab=PGD}
C {lab_pin.sym} 480 -380 0 0 {name=l7 lab=PGD}
C {sg13g2_pr/rppd.sym} 480 50 0 0 {name=RB w=0.5u l=13.5u model=rppd body=AVSS spiceprefix=X b=9 m=1}
T {RB: beta-multiplier resistor, 10 segments of
0.5u x 13.5u (about 270 squares, about 70 kOhm
at typ): sets I_REF = VR/RB = 1 uA; its thermal
noise in I_REF is 4kT/(VR I_REF): a quarter of
that at 250 nA; the bench reads VR} 490 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -600 -390 1 0 {name=CS model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {CS: start-up kick, about 75 fF:
couples the EN edge (or the
supply ramp with EN high) onto X;
top plate on the quiet node X} -780 -540 0 0 0.15 0.15 {}
N -760 -390 -630 -390 {lab=EN}
N -570 -390 200 -390 {lab=X}
C {lab_pin.sym} -300 -390 0 0 {name=l8 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -390 0 0 {name=MS w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS: start-up device: while X is high
it draws current through MPB and
feeds it into M1, leaving the
zero-current state} 20 -475 0 0 0.15 0.15 {}
N 240 -420 240 -440 {lab=PGD}
N 240 -440 480 -440 {lab=PGD}
N 240 -390 300 -390 {lab=AVSS}
C {lab_pin.sym} 300 -390 0 1 {name=l9 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 1 {name=MK w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MK: kills the kick: discharges
X once NG rises, then carries
no current since nothing else
feeds X} -210 -250 0 0 0.15 0.15 {}
N -220 -390 -220 -330 {lab=X}
N -220 -270 -220 80 {lab=AVSS}
N -220 -300 -240 -300 {lab=AVSS}
N -240 -300 -240 -270 {lab=AVSS}
N -240 -270 -220 -270 {lab=AVSS}
N 0 -360 -180 -360 {lab=NBIAS}
N -180 -360 -180 -300 {lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -250 0 0 {name=MXR w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXR: holds X
at AVSS while
disabled} -450 -190 0 0 0.15 0.15 {}
N -760 -250 -500 -250 {lab=ENB}
N -460 -390 -460 -280 {lab=X}
N -460 -220 -460 80 {lab=AVSS}
N -460 -250 -440 -250 {lab=AVSS}
N -440 -250 -440 -220 {lab=AVSS}
N -440 -220 -460 -220 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -600 0 0 {name=MPG w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -600 0 0 {name=l10 lab=EN}
T {MPG: power-down:
PBIAS to AVDD turns off
every PMOS copy, here
and in the amplifier} 730 -680 0 0 0.15 0.15 {}
N 700 -700 700 -630 {lab=AVDD}
N 700 -570 700 -530 {lab=PBIAS}
N 700 -600 720 -600 {lab=AVDD}
N 720 -600 720 -630 {lab=AVDD}
N 720 -630 700 -630 {lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -600 0 0 {name=MD1 w=8u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {MD1: IDET1 source, four 8u/4u
units (0.5 uA at tt into the detector's
NMOS diode, a 1:1 mirror there) over
RD1, bulk on its source (own n-well,
no body effect): with RD1's drop the
same Vsg as one MPB unit gives 0.5 uA
at tt (0.34 / 0.84 uA at slow_cold /
fast_hot); 128 um^2 for low flicker;
RD1 divides the rest. 0.5 uA, not 1:
the followers' noise is their flicker,
which their current does not cut,
while their step grows as they go
deeper into weak inversion} 950 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 940 -665 0 0 {name=RD1 w=0.5e-6 l=10e-6 b=5 m=1 body=AVSS model=rhigh spiceprefix=X}
T {RD1: source degeneration, 6 x 10 um
of rhigh (about 170 kOhm, 85 mV at
0.5 uA, gm R about 2.5): the copy's
own noise and PBIAS's (MPB, the core)
reach IDET1 divided by 1 + gm R} 770 -780 0 0 0.15 0.15 {}
N 940 -700 940 -695 {lab=AVDD}
N 940 -635 940 -630 {lab=SD1}
N 940 -600 960 -600 {lab=SD1}
N 960 -600 960 -630 {lab=SD1}
N 960 -630 940 -630 {lab=SD1}
C {lab_pin.sym} 960 -630 0 1 {name=l40 lab=SD1}
N 900 -600 900 -530 {lab=PBIAS}
N 940 -570 940 -410 {lab=IDET1}
N 940 -470 1020 -470 {lab=IDET1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -600 0 0 {name=MD2 w=8u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {MD2: IDET2 source,
as MD1: four 8u/4u
units over RD2} 1190 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1180 -665 0 0 {name=RD2 w=0.5e-6 l=10e-6 b=5 m=1 body=AVSS model=rhigh spiceprefix=X}
T {RD2: as RD1} 1200 -690 0 0 0.15 0.15 {}
N 1180 -700 1180 -695 {lab=AVDD}
N 1180 -635 1180 -630 {lab=SD2}
N 1180 -600 1200 -600 {lab=SD2}
N 1200 -600 1200 -630 {lab=SD2}
N 1200 -630 1180 -630 {lab=SD2}
C {lab_pin.sym} 1200 -630 0 1 {name=l41 lab=SD2}
N 1140 -600 1140 -530 {lab=PBIAS}
N 1180 -570 1180 -410 {lab=IDET2}
N 1180 -470 1260 -470 {lab=IDET2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MDO w=2u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MDO: IOSC, the ring's
floor current: MPB's W
at 3x its L (~85 nA at
tt, a third of the
control leg's rest
current: floor f0/3)} 1430 -340 0 0 0.15 0.15 {}
N 1420 -700 1420 -630 {lab=AVDD}
N 1420 -600 1440 -600 {lab=AVDD}
N 1440 -600 1440 -630 {lab=AVDD}
N 1440 -630 1420 -630 {lab=AVDD}
N 1380 -600 1380 -530 {lab=PBIAS}
N 1420 -570 1420 -410 {lab=IOSC}
N 1420 -470 1500 -470 {lab=IOSC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -160 0 0 {name=MR w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -160 0 0 {name=l30 lab=NBIAS}
T {MR: replica feed, 2u/4u
on NBIAS (1/32 of M1's W/L):
about 30 nA at tt; W/L 0.5
so that it leaks little
at fast_hot when off} 2870 -100 0 0 0.15 0.15 {}
N 2860 -130 2860 80 {lab=AVSS}
N 2860 -160 2880 -160 {lab=AVSS}
N 2880 -160 2880 -130 {lab=AVSS}
N 2880 -130 2860 -130 {lab=AVSS}
N 2860 -400 3600 -400 {lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 3040 -160 0 1 {name=CVR model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {CVR: VREF filter to
AVDD (VREF is referred to
AVDD), about 0.6 pF against
1/gm(MREP) of about 160
kOhm: pole near 1.7 kHz,
below the chip band} 3050 -100 0 0 0.15 0.15 {}
N 3040 -400 3040 -190 {lab=VREF}
C {lab_pin.sym} 3040 -130 0 1 {name=l31 lab=AVDD}
C {capa.sym} 800 -470 0 0 {name=CW1 value=4f m=1}
T {CW1: wire-load
estimate, 20 um,
PBIAS to the six
PMOS gates here} 810 -420 0 0 0.15 0.15 {}
N 800 -530 800 -500 {lab=PBIAS}
N 800 -440 800 80 {lab=AVSS}
C {capa.sym} 320 -210 0 0 {name=CW2 value=3f m=1}
T {CW2: wire-load
estimate, 15 um,
NG to M1, M2,
MK, MS} 330 -160 0 0 0.15 0.15 {}
N 320 -300 320 -240 {lab=NBIAS}
N 320 -180 320 80 {lab=AVSS}
C {capa.sym} 400 -100 0 0 {name=CW3 value=1f m=1}
T {CW3: wire-
load estimate,
5 um} 410 -50 0 0 0.15 0.15 {}
N 480 -150 400 -150 {lab=VR}
N 400 -150 400 -130 {lab=VR}
N 400 -70 400 80 {lab=AVSS}
C {capa.sym} 640 -350 0 0 {name=CW4 value=1f m=1}
T {CW4: wire-
load estimate,
5 um} 650 -300 0 0 0.15 0.15 {}
N 480 -400 640 -400 {lab=PGD}
N 640 -400 640 -380 {lab=PGD}
N 640 -320 640 80 {lab=AVSS}
C {capa.sym} -360 -300 0 0 {name=CW5 value=1f m=1}
T {CW5: wire-
load estimate,
5 um} -350 -240 0 0 0.15 0.15 {}
N -360 -390 -360 -330 {lab=X}
N -360 -270 -360 80 {lab=AVSS}
C {capa.sym} 940 -380 0 0 {name=CW6 value=10f m=1}
T {CW6: wire-load
estimate, 50 um
to the detector} 950 -240 0 0 0.15 0.15 {}
N 940 -350 940 80 {lab=AVSS}
C {capa.sym} 1180 -380 0 0 {name=CW7 value=10f m=1}
T {CW7: wire-load
estimate, 50 um
to the detector} 1190 -240 0 0 0.15 0.15 {}
N 1180 -350 1180 80 {lab=AVSS}
C {capa.sym} 1420 -380 0 0 {name=CW8 value=10f m=1}
T {CW8: wire-load
estimate, 50 um to
the oscillator} 1430 -240 0 0 0.15 0.15 {}
N 1420 -350 1420 80 {lab=AVSS}
C {capa.sym} 3520 -160 0 0 {name=CW10 value=10f m=1}
T {CW10: wire-load
estimate, 50 um
to the amplifier} 3530 -100 0 0 0.15 0.15 {}
N 3520 -400 3520 -190 {lab=VREF}
N 3520 -130 3520 80 {lab=AVSS}
C {opin.sym} 2700 -460 0 0 {name=p10 lab=NBIAS}
C {opin.sym} 2700 -500 0 0 {name=p7 lab=PBIAS}
N 2700 -530 2700 -500 {lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -640 0 0 {name=MPHR w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 -700 2860 -670 {lab=AVDD}
N 2860 -640 2880 -640 {lab=AVDD}
N 2880 -640 2880 -670 {lab=AVDD}
N 2880 -670 2860 -670 {lab=AVDD}
C {lab_pin.sym} 2820 -640 0 0 {name=l32 lab=ENB}
N 2860 -610 2860 -550 {lab=VRS}
C {lab_pin.sym} 2860 -580 0 1 {name=l33 lab=VRS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -520 0 0 {name=MREP w=3.2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 -520 2880 -520 {lab=AVDD}
C {lab_pin.sym} 2880 -520 0 1 {name=l34 lab=AVDD}
N 2860 -490 2860 -190 {lab=VREF}
N 2820 -520 2820 -470 {lab=VREF}
N 2820 -470 2860 -470 {lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -160 0 0 {name=MNVR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3320 -400 3320 -190 {lab=VREF}
C {lab_pin.sym} 3320 -130 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 3340 -160 0 1 {name=l36 lab=AVSS}
N 3320 -160 3340 -160 {lab=AVSS}
C {lab_pin.sym} 3280 -160 0 0 {name=l37 lab=ENB}
T {MREP: replica of the oscillator's PMOS control device MCTL (same L, well on AVDD):
its Vsg at MR's 30 nA sets VREF = AVDD - Vsg, MCTL's rest bias; 3.2u/1u, a fifth of
MCTL's W (about 150 nA in MCTL at VCTRL = VREF, f0 near 5 MHz at tt); weak inversion} 2910 -690 0 0 0.15 0.15 {}
T {MPHR: header, off in power-down
(ENB): MREP then carries nothing} 2910 -610 0 0 0.12 0.12 {}
T {MNVR: power-down: VREF to AVSS, so the
amplifier's + input and cascode gates sit
low (an NMOS gate at 1.1 V over a grounded
channel leaked 15 nA at fast_hot)} 3150 -60 0 0 0.12 0.12 {}
