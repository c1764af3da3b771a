v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wur_det: two stacked self-mixing NMOS source followers (envelope detector)} -1500 -860 0 0 0.6 0.6 {}
T {Each follower gate takes RF from RFIN through a cap_cmim and DC through three rhigh segments; stage 2 is biased from stage 1's source,
so the rectified shifts add: dV = (1 + kappa) kappa^2 Vg^2 / (4 U_T). VDET = AVDD - Vgs(M1) - Vgs(M2), about 0.65 V at tt.
Supply current ~2 x 0.5 uA + the two 0.5 uA mirror inputs (1:1 copies). EN low: header MPH off; gates, VS1 and VDET at AVSS; the mirror diodes, fed nothing, rest at AVSS.
EN and ENB (1 = off) both come from the level above (wur_afe); the cell has no inverter of its own.} -1500 -790 0 0 0.3 0.3 {}
C {iopin.sym} -1500 -560 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -1500 300 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -640 -260 0 0 {name=p3 lab=RFIN}
C {opin.sym} 4600 -120 0 0 {name=p4 lab=VDET}
C {ipin.sym} 1480 0 0 1 {name=p5 lab=IDET1}
C {ipin.sym} 4030 0 0 1 {name=p6 lab=IDET2}
C {ipin.sym} -1420 -300 0 0 {name=p7 lab=EN}
C {ipin.sym} -1420 -400 0 0 {name=p8 lab=ENB}
N -1500 -560 4760 -560 {lab=AVDD}
N -1500 300 4760 300 {lab=AVSS}
T {enable: EN and ENB (1 = off) both come from the level above (wur_afe), no local inverter:
EN (AVDD when on, AVSS when off) is the stage-1 gate bias through R1;
ENB drives the header MPH and the off pull-downs MOFF3, MOFF4} -1400 -530 0 0 0.25 0.25 {}
N -1420 -400 -1200 -400 {lab=ENB}
C {lab_pin.sym} -1200 -400 0 1 {name=l1 lab=ENB}
N -1420 -300 -780 -300 {lab=EN}
N -780 -300 -780 70 {lab=EN}
N -780 70 600 70 {lab=EN}
N 600 70 600 40 {lab=EN}
C {lab_pin.sym} -780 -220 0 1 {name=l2 lab=EN}
T {EN: stage-1 gate bias, AVDD when on;
off, it holds R1's top and so M1's
gate at AVSS} -760 -200 0 0 0.15 0.15 {}
N -640 -260 -380 -260 {lab=RFIN}
N -470 -260 -470 -340 {lab=RFIN}
N -470 -340 1970 -340 {lab=RFIN}
N 1970 -340 1970 -260 {lab=RFIN}
N 1970 -260 2070 -260 {lab=RFIN}
T {stage 1} -350 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -350 -260 1 0 {name=CC1 w=10e-6 l=10e-6 m=1 model=cap_cmim spiceprefix=X}
T {CC1: 150 fF RF coupling: ~6x the
gate's own load, so ~85% of RFIN
reaches the gate; bottom plate
on RFIN} -310 -330 0 0 0.15 0.15 {}
N -320 -260 780 -260 {lab=G1}
C {lab_pin.sym} 760 -260 0 0 {name=l3 lab=G1}
N 600 -200 600 -260 {lab=G1}
C {sg13g2_pr/rhigh.sym} 600 -170 2 0 {name=R1c w=0.5e-6 l=10e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
N 600 -140 600 -110 {}
C {sg13g2_pr/rhigh.sym} 600 -80 2 0 {name=R1b w=0.5e-6 l=10e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
N 600 -50 600 -20 {}
C {sg13g2_pr/rhigh.sym} 600 10 2 0 {name=R1a w=0.5e-6 l=10e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
T {R1a-c: ~98 kOhm gate bias from EN
(3 x 32.7 kOhm at tt): thermal noise
40 nV/rtHz, tau with 170 fF ~ 17 ns.
rhigh, not rppd: 5x the sheet, so a
fifth of the body's capacitance for
this R; at 868 MHz the resistor is an
RC line (omega R C ~ 4, rppd's ~ 20)
whose loss, seen through CC1, loads
RFIN (design review R21). Drawn as in
the layout: 3 straight 10-um segments
joined on Metal1, so the schematic
carries the line's distributed C} 330 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -260 0 0 {name=M1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: stage-1 self-mixing follower:
W/L 16 keeps 0.5 uA deep in weak inversion
(n ~ 1.25, kappa ~ 0.8); L 0.5u for
less gate cap than longer L} 840 -215 0 0 0.15 0.15 {}
N 820 -260 880 -260 {lab=AVSS}
C {lab_pin.sym} 880 -260 0 1 {name=l4 lab=AVSS}
N 820 -290 820 -420 {lab=NDD}
N 820 -230 820 30 {lab=VS1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 1 {name=MS1 w=4u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {MS1: stage-1 sink, 0.5 uA,
a 1:1 copy of MD1 (two
units each, S D D S in
the row): shot noise at
VDET ~ 1/sqrt(I)} 830 110 0 0 0.15 0.15 {}
N 820 90 820 190 {lab=NS1}
C {lab_pin.sym} 820 150 0 0 {name=l20 lab=NS1}
C {sg13g2_pr/rhigh.sym} 820 220 0 0 {name=RS1 w=0.5e-6 l=70e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
T {RS1: MS1's source degeneration,
70 um of rhigh (~230 kOhm, ~0.12 V
at 0.5 uA, 0.2 V at fast_hot's
0.84 uA; gm R ~ 3.5): the mirror's
own noise reaches VS1 divided by
1 + gm R, the resistors' own about
4kT/R each; drawn as 7 x 10 um} 640 200 0 0 0.15 0.15 {}
N 820 250 820 300 {lab=AVSS}
N 820 60 800 60 {lab=AVSS}
N 800 60 800 300 {lab=AVSS}
N 860 60 980 60 {lab=IDET1}
N 920 60 920 0 {lab=IDET1}
N 920 0 1480 0 {lab=IDET1}
N 1020 0 1020 30 {lab=IDET1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MD1 w=4u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {MD1: diode for IDET1
(0.5 uA), as MS1: a 1:1
copy, so its noise and
IDET1's reach the sink
at unit gain (1:4 had
4x); L 4u cuts the
drain-induced error} 1030 110 0 0 0.15 0.15 {}
N 1020 90 1020 190 {lab=ND1}
C {lab_pin.sym} 1020 150 0 1 {name=l21 lab=ND1}
C {sg13g2_pr/rhigh.sym} 1020 220 0 0 {name=RD1 w=0.5e-6 l=70e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
T {RD1: MD1's, equal to RS1
(70 um, drawn as 7 x 10 um):
the same drop at the same
current, the 1:1 copy holds} 1040 200 0 0 0.15 0.15 {}
N 1020 250 1020 300 {lab=AVSS}
N 1020 60 1040 60 {lab=AVSS}
N 1040 60 1040 300 {lab=AVSS}
N 820 -120 2990 -120 {lab=VS1}
C {lab_pin.sym} 1620 -120 0 0 {name=l6 lab=VS1}
N 1640 -120 1640 30 {lab=VS1}
C {sg13g2_pr/cap_cmim.sym} 1640 60 0 0 {name=CS1 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
T {CS1: ~490 fF RF
ground of stage-1
source: 0.4 kOhm at
868 MHz against
1/gm ~ 32 kOhm;
envelope pole
gm/C ~ 10 MHz} 1650 110 0 0 0.15 0.15 {}
N 1640 90 1640 300 {lab=AVSS}
N 1960 -120 1960 30 {lab=VS1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 60 0 0 {name=MOFF3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 60 0 0 {name=l7 lab=ENB}
T {MOFF3: off: holds VS1 (and
through R2 stage 2's gate) at
AVSS; minimum L leaks least
when on} 1970 110 0 0 0.15 0.15 {}
N 1960 90 1960 300 {lab=AVSS}
N 1960 60 1980 60 {lab=AVSS}
N 1980 60 1980 90 {lab=AVSS}
N 1980 90 1960 90 {lab=AVSS}
T {stage 2} 2100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -260 1 0 {name=CC2 w=10e-6 l=10e-6 m=1 model=cap_cmim spiceprefix=X}
T {CC2: 150 fF RF coupling
for stage 2, as CC1} 2140 -330 0 0 0.15 0.15 {}
N 2130 -260 3330 -260 {lab=G2}
C {lab_pin.sym} 3310 -260 0 0 {name=l8 lab=G2}
N 3050 -200 3050 -260 {lab=G2}
C {sg13g2_pr/rhigh.sym} 3050 -170 2 0 {name=R2c w=0.5e-6 l=10e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
N 3050 -140 3050 -110 {}
C {sg13g2_pr/rhigh.sym} 3050 -80 2 0 {name=R2b w=0.5e-6 l=10e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
N 3050 -50 3050 -20 {}
C {sg13g2_pr/rhigh.sym} 3050 10 2 0 {name=R2a w=0.5e-6 l=10e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
T {R2a-c: ~98 kOhm: bias stage 2
from stage 1's output so the
shifts add; same RF loss and
noise as R1a-c; drawn as they are} 2810 -200 0 0 0.15 0.15 {}
N 2990 -120 2990 70 {lab=VS1}
N 2990 70 3050 70 {lab=VS1}
N 3050 70 3050 40 {lab=VS1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 -260 0 0 {name=M2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2: stage-2 follower, same
as M1 so both shifts follow
the same law} 3390 -215 0 0 0.15 0.15 {}
N 3370 -260 3430 -260 {lab=AVSS}
C {lab_pin.sym} 3430 -260 0 1 {name=l9 lab=AVSS}
N 3370 -290 3370 -420 {lab=NDD}
N 3370 -230 3370 30 {lab=VDET}
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 60 0 1 {name=MS2 w=4u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {MS2: stage-2 sink
0.5 uA, as MS1} 3380 110 0 0 0.15 0.15 {}
N 3370 90 3370 190 {lab=NS2}
C {lab_pin.sym} 3370 150 0 0 {name=l22 lab=NS2}
C {sg13g2_pr/rhigh.sym} 3370 220 0 0 {name=RS2 w=0.5e-6 l=70e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
T {RS2: as RS1} 3250 200 0 0 0.15 0.15 {}
N 3370 250 3370 300 {lab=AVSS}
N 3370 60 3350 60 {lab=AVSS}
N 3350 60 3350 300 {lab=AVSS}
N 3410 60 3530 60 {lab=IDET2}
N 3470 60 3470 0 {lab=IDET2}
N 3470 0 4030 0 {lab=IDET2}
N 3570 0 3570 30 {lab=IDET2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 60 0 0 {name=MD2 w=4u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {MD2: diode for
IDET2 (0.5 uA),
as MD1} 3580 110 0 0 0.15 0.15 {}
N 3570 90 3570 190 {lab=ND2}
C {lab_pin.sym} 3570 150 0 1 {name=l23 lab=ND2}
C {sg13g2_pr/rhigh.sym} 3570 220 0 0 {name=RD2 w=0.5e-6 l=70e-6 b=0 m=1 body=AVSS model=rhigh spiceprefix=X}
T {RD2: as RD1} 3590 200 0 0 0.15 0.15 {}
N 3570 250 3570 300 {lab=AVSS}
N 3570 60 3590 60 {lab=AVSS}
N 3590 60 3590 300 {lab=AVSS}
N 3370 -120 4600 -120 {lab=VDET}
N 4190 -120 4190 30 {lab=VDET}
C {sg13g2_pr/cap_cmim.sym} 4190 60 0 0 {name=CS2 w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
T {CS2: ~490 fF RF
ground at VDET,
as CS1; the
amplifier's C_in
adds to it} 4200 110 0 0 0.15 0.15 {}
N 4190 90 4190 300 {lab=AVSS}
N 4510 -120 4510 30 {lab=VDET}
C {sg13g2_pr/sg13_lv_nmos.sym} 4490 60 0 0 {name=MOFF4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 60 0 0 {name=l11 lab=ENB}
T {MOFF4: off:
holds VDET
at AVSS} 4520 110 0 0 0.15 0.15 {}
N 4510 90 4510 300 {lab=AVSS}
N 4510 60 4530 60 {lab=AVSS}
N 4530 60 4530 90 {lab=AVSS}
N 4530 90 4510 90 {lab=AVSS}
N 820 -420 4760 -420 {lab=NDD}
C {lab_pin.sym} 1000 -420 0 1 {name=l12 lab=NDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -490 0 0 {name=MPH w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -490 0 0 {name=l13 lab=ENB}
T {MPH: drain header of the followers: off when EN is low (ENB high),
since the low-Vt followers leak ~180 nA each at fast_hot
with Vgs = 0; 2u/0.5u drops < 10 mV at 2 uA, leaks ~1 nA off} 2690 -530 0 0 0.15 0.15 {}
N 2620 -560 2620 -520 {lab=AVDD}
N 2620 -490 2640 -490 {lab=AVDD}
N 2640 -490 2640 -520 {lab=AVDD}
N 2640 -520 2620 -520 {lab=AVDD}
N 2620 -460 2620 -420 {lab=NDD}
N 4760 -420 4760 -390 {lab=NDD}
C {sg13g2_pr/cap_cmim.sym} 4760 -360 0 0 {name=CD w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
T {CD: ~490 fF: holds the
followers' drains at RF
ground behind the header
(without it the drains
ride on the RF: the
detector lost 20% of its
step and detuned the
match)} 4770 -300 0 0 0.15 0.15 {}
N 4760 -330 4760 300 {lab=AVSS}
