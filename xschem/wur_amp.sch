v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wur_amp: inverting capacitive-feedback amplifier, gain C_in/C_fb = 20, around a PMOS-input current-mirror OTA} -3400 -2360 0 0 0.6 0.6 {}
T {VDET enters through C_in to the virtual ground VX (OTA - input, MP2); C_fb with the antiparallel pseudo-resistor MPR1/MPR2 closes the loop from VCTRL.
The + input VP is VREF through a matched pseudo-resistor (MPR3/MPR4) with C_in + C_fb (CP) to AVSS, so gate leakage and switch charge cancel.
PRESET closes MSW and MSWP (unity feedback, VCTRL -> VREF), with the half-size dummies MDM/MDMP on PRESETB.
OTA: PMOS pair MP1/MP2 with PMOS cascodes MPC1/MPC2 (gates on AVSS), low-voltage NMOS cascode mirror MN1/MNC1 -> MN2/MNC2 (VCAS from MNCB).
Bias: MPT and MPCB are PMOS copies of wur_bias's MPB (2u/4u) on its gate line PBIAS. Supply current: 2 uA tail + 250 nA cascode bias = 2.25 uA.
EN low: PBIAS at AVDD (wur_bias) turns the tail and MPCB off; VCTRL pulled to AVSS (MOFFO); PRESET is high while PD is high (the logic's
reset), so MSW and MSWP tie VX to VCTRL and VP to VREF (AVSS); NC and VCAS sit at AVSS through their diodes, fed nothing.
ENB (1 = off) comes from the level above (wur_afe); the only local inverter is PRESET -> PRESETB.} -3400 -2290 0 0 0.3 0.3 {}
C {iopin.sym} -3400 -1900 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -3400 100 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -1760 -1560 0 0 {name=p3 lab=VDET}
C {opin.sym} 2100 -460 0 0 {name=p4 lab=VCTRL}
C {ipin.sym} -1560 -800 0 0 {name=p5 lab=VREF}
C {iopin.sym} -2100 -1600 0 1 {name=p6 lab=PBIAS}
C {ipin.sym} -2860 -1500 0 0 {name=p7 lab=PRESET}
C {ipin.sym} -3360 -1400 0 0 {name=p9 lab=ENB}
N -3400 -1900 2300 -1900 {lab=AVDD}
N -3400 100 2300 100 {lab=AVSS}
T {enable inputs, PRESET inverter} -3300 -1960 0 0 0.3 0.3 {}
T {bias: PBIAS from wur_bias, cascode bias} -2440 -1960 0 0 0.3 0.3 {}
T {input, + side network (VP)} -1760 -1960 0 0 0.3 0.3 {}
T {OTA} 0 -1960 0 0 0.3 0.3 {}
T {feedback network (VX to VCTRL)} 560 -1960 0 0 0.3 0.3 {}
T {enable: ENB (1 = off) from the
level above (wur_afe), no local
inverter: MOFFO. The tail and the
cascode bias turn off with PBIAS
(wur_bias).} -3330 -1760 0 0 0.2 0.2 {}
N -3360 -1400 -3060 -1400 {lab=ENB}
C {lab_pin.sym} -3060 -1400 0 1 {name=l38 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -2700 -1560 0 0 {name=MPI2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPI2: PRESET -> PRESETB
for the dummies; L 0.5u:
it is off while powered
down (PRESET high); a few
ns of delay is harmless} -2930 -1800 0 0 0.15 0.15 {}
N -2680 -1900 -2680 -1590 {lab=AVDD}
N -2680 -1560 -2660 -1560 {lab=AVDD}
N -2660 -1560 -2660 -1590 {lab=AVDD}
N -2660 -1590 -2680 -1590 {lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -2700 -1440 0 0 {name=MNI2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNI2: inverter
pull-down} -2890 -1390 0 0 0.15 0.15 {}
N -2680 -1410 -2680 100 {lab=AVSS}
N -2680 -1440 -2660 -1440 {lab=AVSS}
N -2660 -1440 -2660 -1410 {lab=AVSS}
N -2660 -1410 -2680 -1410 {lab=AVSS}
N -2860 -1500 -2720 -1500 {lab=PRESET}
N -2720 -1560 -2720 -1500 {lab=PRESET}
N -2720 -1500 -2720 -1440 {lab=PRESET}
N -2680 -1530 -2680 -1500 {lab=PRESETB}
N -2680 -1500 -2680 -1470 {lab=PRESETB}
N -2680 -1500 -2560 -1500 {lab=PRESETB}
C {lab_pin.sym} -2560 -1500 0 1 {name=l2 lab=PRESETB}
N -2600 -1500 -2600 -1430 {lab=PRESETB}
C {capa.sym} -2600 -1400 0 0 {name=CW8 value=2f m=1}
T {CW8: wire-load
estimate, 10 um} -2590 -1340 0 0 0.15 0.15 {}
N -2600 -1370 -2600 100 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -2360 -1760 0 1 {name=MPCB w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCB: cascode-bias
branch: 250 nA, a copy
of wur_bias's MPB
(2u/4u on PBIAS)} -2560 -1700 0 0 0.15 0.15 {}
N -2380 -1900 -2380 -1790 {lab=AVDD}
N -2380 -1760 -2400 -1760 {lab=AVDD}
N -2400 -1760 -2400 -1790 {lab=AVDD}
N -2400 -1790 -2380 -1790 {lab=AVDD}
N -2340 -1760 -2260 -1760 {lab=PBIAS}
N -2300 -1760 -2300 -1680 {lab=PBIAS}
N -2300 -1680 60 -1680 {lab=PBIAS}
N -2100 -1680 -2100 -1600 {lab=PBIAS}
N -1900 -1680 -1900 -1610 {lab=PBIAS}
C {capa.sym} -1900 -1580 0 0 {name=CW5 value=10f m=1}
T {CW5: wire-load
estimate, 50 um
from the bias cell} -1890 -1520 0 0 0.15 0.15 {}
N -1900 -1550 -1900 100 {lab=AVSS}
N -2380 -1730 -2380 -130 {lab=VCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 -100 0 0 {name=MNCB w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCB: cascode-bias diode 1u/8u at
250 nA: VCAS ~0.30 V = Vgs(MNC) +
~0.12 V for MN1/MN2, tracking
the NMOS corners} -2560 -40 0 0 0.15 0.15 {}
N -2420 -100 -2420 -180 {lab=VCAS}
N -2420 -180 -2380 -180 {lab=VCAS}
N -2380 -70 -2380 100 {lab=AVSS}
N -2380 -100 -2360 -100 {lab=AVSS}
N -2360 -100 -2360 -70 {lab=AVSS}
N -2360 -70 -2380 -70 {lab=AVSS}
N -2380 -260 -1980 -260 {lab=VCAS}
C {lab_pin.sym} -1980 -260 0 1 {name=l4 lab=VCAS}
N -2080 -260 -2080 -230 {lab=VCAS}
C {capa.sym} -2080 -200 0 0 {name=CW10 value=2f m=1}
T {CW10: wire-load
estimate, 10 um} -2060 -150 0 0 0.15 0.15 {}
N -2080 -170 -2080 100 {lab=AVSS}
N -1760 -1560 -1650 -1560 {lab=VDET}
C {sg13g2_pr/cap_cmim.sym} -1620 -1560 1 0 {name=CIN w=12e-6 l=12e-6 m=20 model=cap_cmim spiceprefix=X}
T {CIN: C_in = 20 units of C_fb:
gain 20 set by a unit ratio;
blocks VDET's DC} -1720 -1660 0 0 0.15 0.15 {}
N -1590 -1560 520 -1560 {lab=VX}
N -1520 -1560 -1520 -1530 {lab=VX}
C {capa.sym} -1520 -1500 0 0 {name=CW1 value=3f m=1}
T {CW1: wire-load estimate,
15 um of virtual-ground
route} -1740 -1470 0 0 0.15 0.15 {}
N -1520 -1470 -1520 -1440 {lab=AVSS}
N -1520 -1440 -1480 -1440 {lab=AVSS}
C {lab_pin.sym} -1480 -1440 0 1 {name=l6 lab=AVSS}
T {+ side: VREF -> VP, the mirror image of the feedback network} -1380 -1440 0 0 0.2 0.2 {}
N -1400 -1340 -1400 -730 {lab=VREF}
N -320 -1340 -320 -720 {lab=VP}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -1320 1 1 {name=MPR3 w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR3: + side copy of MPR1: MP1's gate leakage (~pA, as MP2's)
drops the same voltage here as MP2's does across MPR1/MPR2,
so VCTRL rests at VREF, not a leakage offset below it} -800 -1330 0 0 0.15 0.15 {}
N -1400 -1340 -530 -1340 {lab=VREF}
N -470 -1340 -320 -1340 {lab=VP}
N -500 -1340 -500 -1380 {lab=VREF}
N -500 -1380 -560 -1380 {lab=VREF}
N -560 -1380 -560 -1340 {lab=VREF}
N -500 -1300 -500 -1270 {lab=VREF}
N -500 -1270 -560 -1270 {lab=VREF}
N -560 -1270 -560 -1340 {lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -1180 3 1 {name=MPR4 w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR4: + side copy of MPR2} -680 -1150 0 0 0.15 0.15 {}
N -1400 -1160 -530 -1160 {lab=VREF}
N -470 -1160 -320 -1160 {lab=VP}
N -500 -1200 -500 -1230 {lab=VP}
N -500 -1230 -440 -1230 {lab=VP}
N -440 -1230 -440 -1160 {lab=VP}
N -500 -1160 -500 -1120 {lab=VP}
N -500 -1120 -440 -1120 {lab=VP}
N -440 -1120 -440 -1160 {lab=VP}
N -1140 -1010 -320 -1010 {lab=VP}
N -540 -1010 -540 -990 {lab=VP}
N -840 -1010 -840 -990 {lab=VP}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -960 0 1 {name=MDMP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDMP: + side copy of
the half-size dummy} -610 -880 0 0 0.15 0.15 {}
N -540 -930 -540 -900 {lab=VP}
N -540 -900 -320 -900 {lab=VP}
N -500 -960 -460 -960 {lab=PRESETB}
C {lab_pin.sym} -460 -960 0 1 {name=l7 lab=PRESETB}
N -540 -960 -580 -960 {lab=AVSS}
C {lab_pin.sym} -580 -960 0 0 {name=l8 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -960 0 1 {name=MSWP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSWP: + side copy of MSW:
presets VP to VREF (and charges
CP at power-up in ns)} -920 -880 0 0 0.15 0.15 {}
N -840 -930 -840 -900 {lab=VREF}
N -800 -960 -760 -960 {lab=PRESET}
C {lab_pin.sym} -760 -960 0 1 {name=l9 lab=PRESET}
N -840 -960 -880 -960 {lab=AVSS}
C {lab_pin.sym} -880 -960 0 0 {name=l10 lab=AVSS}
N -1400 -900 -840 -900 {lab=VREF}
N -1560 -800 -1400 -800 {lab=VREF}
C {capa.sym} -1400 -700 0 0 {name=CW6 value=10f m=1}
T {CW6: wire-load estimate,
50 um from the bias cell} -1620 -660 0 0 0.15 0.15 {}
N -1400 -670 -1400 100 {lab=AVSS}
N -900 -720 -220 -720 {lab=VP}
N -800 -720 -800 -630 {lab=VP}
C {sg13g2_pr/cap_cmim.sym} -800 -600 0 0 {name=CP w=12e-6 l=12e-6 m=21 model=cap_cmim spiceprefix=X}
T {CP: C_in + C_fb (21 units) on
the + input: the charge MSWP
leaves on VP then moves VCTRL
as much as MSW's on VX, in the
opposite sense, so they cancel;
also filters VREF} -730 -650 0 0 0.15 0.15 {}
N -800 -570 -800 100 {lab=AVSS}
N -900 -720 -900 -630 {lab=VP}
C {capa.sym} -900 -600 0 0 {name=CW11 value=3f m=1}
T {CW11: wire-load
estimate, 15 um,
as VX} -990 -650 0 0 0.15 0.15 {}
N -900 -570 -900 100 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -1760 0 0 {name=MPT w=2u l=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {MPT: tail = 8 x 250 nA = 2 uA: 1 uA a side gives
GBW ~8 MHz, closed-loop low-pass ~0.4 MHz;
8 copies of wur_bias's MPB (2u/4u on PBIAS): same W and L, so the ratio holds} 140 -1780 0 0 0.15 0.15 {}
N 100 -1900 100 -1790 {lab=AVDD}
N 100 -1760 120 -1760 {lab=AVDD}
N 120 -1760 120 -1790 {lab=AVDD}
N 120 -1790 100 -1790 {lab=AVDD}
N 60 -1760 60 -1680 {lab=PBIAS}
N 100 -1730 100 -780 {lab=TAIL}
N -180 -780 380 -780 {lab=TAIL}
N 20 -780 20 -730 {lab=TAIL}
C {capa.sym} 20 -700 0 0 {name=CW4 value=3f m=1}
T {CW4: wire-load
estimate, 15 um} 110 -720 0 0 0.15 0.15 {}
N 20 -670 20 -650 {lab=AVSS}
N 20 -650 60 -650 {lab=AVSS}
C {lab_pin.sym} 60 -650 0 1 {name=l13 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -720 0 0 {name=MP1 w=4u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: input (+) at VP. 4u/1.5u: gate area kept small
because its tunnelling leakage (~0.25 pA/um^2 at tt,
~7x at fast_hot) flows through the pseudo-resistor and
sets the high-pass; L 1.5u for V_A ~ 12 V; bulk at
the common source, own well} -290 -850 0 0.15 0.15 {}
N -180 -780 -180 -750 {lab=TAIL}
N -180 -720 -160 -720 {lab=TAIL}
N -160 -720 -160 -750 {lab=TAIL}
N -160 -750 -180 -750 {lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -720 0 1 {name=MP2 w=4u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2: input (-) at the virtual ground VX,
matched to MP1 (common-centroid in layout)} 540 -700 0 0 0.15 0.15 {}
N 380 -780 380 -750 {lab=TAIL}
N 380 -720 360 -720 {lab=TAIL}
N 360 -720 360 -750 {lab=TAIL}
N 360 -750 380 -750 {lab=TAIL}
N 420 -720 520 -720 {lab=VX}
N -180 -690 -180 -590 {lab=ND1}
N -180 -640 -100 -640 {lab=ND1}
C {capa.sym} -100 -610 0 0 {name=CW12 value=1f m=1}
T {CW12: wire-
load, 5 um} -40 -632 0 0 0.15 0.15 {}
N -100 -580 -100 -560 {lab=AVSS}
N -100 -560 -60 -560 {lab=AVSS}
C {lab_pin.sym} -60 -560 0 1 {name=l14 lab=AVSS}
N 380 -690 380 -590 {lab=ND2}
N 380 -640 300 -640 {lab=ND2}
C {capa.sym} 300 -610 0 0 {name=CW13 value=1f m=1}
T {CW13: wire-
load, 5 um} 190 -630 0 0 0.15 0.15 {}
N 300 -580 300 -560 {lab=AVSS}
N 300 -560 260 -560 {lab=AVSS}
C {lab_pin.sym} 260 -560 0 0 {name=l15 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=MPC1 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPC1: PMOS cascode of MP1, gate on AVSS:
its source sits |Vgs| ~0.35 V above ground,
leaving the pair ~0.25 V of Vsd; own well} -540 -590 0 0 0.15 0.15 {}
N -180 -560 -160 -560 {lab=ND1}
N -160 -560 -160 -590 {lab=ND1}
N -160 -590 -180 -590 {lab=ND1}
N -260 -560 -220 -560 {lab=AVSS}
C {lab_pin.sym} -260 -560 0 0 {name=l16 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 1 {name=MPC2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPC2: PMOS cascode of MP2: lifts the PMOS side's
output resistance (the pair alone has V_A ~12 V),
matched to MPC1} 560 -620 0 0 0.15 0.15 {}
N 380 -560 360 -560 {lab=ND2}
N 360 -560 360 -590 {lab=ND2}
N 360 -590 380 -590 {lab=ND2}
N 420 -560 460 -560 {lab=AVSS}
C {lab_pin.sym} 460 -560 0 1 {name=l17 lab=AVSS}
N -180 -530 -180 -460 {lab=NC}
N -180 -460 -180 -390 {lab=NC}
N -180 -460 -60 -460 {lab=NC}
N -60 -460 -60 -200 {lab=NC}
N 380 -530 380 -460 {lab=VCTRL}
N 380 -460 380 -390 {lab=VCTRL}
N 380 -460 2100 -460 {lab=VCTRL}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -360 0 0 {name=MNC1 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNC1: cascode of the mirror input,
so MN1 sees the same Vds as MN2
(no systematic offset)} -480 -385 0 0 0.15 0.15 {}
N -260 -360 -220 -360 {lab=VCAS}
C {lab_pin.sym} -260 -360 0 0 {name=l18 lab=VCAS}
N -180 -360 -140 -360 {lab=AVSS}
C {lab_pin.sym} -140 -360 0 1 {name=l19 lab=AVSS}
N -180 -330 -180 -230 {lab=NS1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 1 {name=MNC2 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNC2: output cascode 16u/1u (weak inversion,
Vgs ~0.18 V): the kit NMOS has V_A of only 1.5 to 3 V
near Vds = 0.25 V at any L, so a plain mirror gives
~35 dB; with the cascodes A0 ~ 51 dB at tt (43 dB
with the NMOS cascode alone), limited by the 0.12 V
left to it under VCTRL = VREF} 1000 -440 0 0 0.15 0.15 {}
N 420 -360 460 -360 {lab=VCAS}
C {lab_pin.sym} 460 -360 0 1 {name=l20 lab=VCAS}
N 380 -360 340 -360 {lab=AVSS}
C {lab_pin.sym} 340 -360 0 0 {name=l21 lab=AVSS}
N 380 -330 380 -230 {lab=NS2}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 1 {name=MN1 w=16u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: mirror input, 16u/4u: weak inversion at 1 uA,
so ~0.12 V of Vds keeps it saturated under the
cascode; 64 um^2 for flicker noise (the pair's is
still larger) and matching} -490 -230 0 0 0.15 0.15 {}
N -180 -170 -180 100 {lab=AVSS}
N -180 -200 -200 -200 {lab=AVSS}
N -200 -200 -200 -170 {lab=AVSS}
N -200 -170 -180 -170 {lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=MN2 w=16u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: mirror output,
matched to MN1} 470 -200 0 0 0.15 0.15 {}
N 380 -170 380 100 {lab=AVSS}
N 380 -200 400 -200 {lab=AVSS}
N 400 -200 400 -170 {lab=AVSS}
N 400 -170 380 -170 {lab=AVSS}
N -140 -200 340 -200 {lab=NC}
N 240 -200 240 -140 {lab=NC}
C {capa.sym} 240 -110 0 0 {name=CW3 value=2f m=1}
T {CW3: wire-load
estimate, 10 um} 250 -60 0 0 0.15 0.15 {}
N 240 -80 240 100 {lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MOFFO w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOFFO: off: pulls VCTRL low;
minimum L leaks least on VCTRL
when listening (halo)} 760 -250 0 0 0.15 0.15 {}
N 720 -460 720 -330 {lab=VCTRL}
N 720 -270 720 100 {lab=AVSS}
N 720 -300 740 -300 {lab=AVSS}
N 740 -300 740 -270 {lab=AVSS}
N 740 -270 720 -270 {lab=AVSS}
N 640 -300 680 -300 {lab=ENB}
C {lab_pin.sym} 640 -300 0 0 {name=l23 lab=ENB}
N 1700 -460 1700 -330 {lab=VCTRL}
C {capa.sym} 1700 -300 0 0 {name=CW2 value=5f m=1}
T {CW2: wire-load estimate,
25 um inside the cell} 1710 -240 0 0 0.15 0.15 {}
N 1700 -270 1700 100 {lab=AVSS}
N 520 -1560 520 -720 {lab=VX}
N 1900 -1460 1900 -460 {lab=VCTRL}
C {sg13g2_pr/cap_cmim.sym} 700 -1460 3 0 {name=CFB w=12e-6 l=12e-6 m=1 model=cap_cmim spiceprefix=X}
T {CFB: C_fb = one 12x12 um unit, 218 fF: the input pair's gate leakage
divided by C_fb sets the high-pass (80 Hz at tt), so it is large;
top plate on the virtual ground} 800 -1535 0 0 0.15 0.15 {}
N 520 -1460 670 -1460 {lab=VX}
N 730 -1460 1900 -1460 {lab=VCTRL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1320 3 0 {name=MPR1 w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR1: pseudo-resistor half, 0.15u/4u (least I_0): gate and well on
VCTRL, conducts exponentially when VX rises above VCTRL; its
conductance at rest is set by the pA of gate leakage it carries} 800 -1330 0 0 0.15 0.15 {}
N 520 -1340 670 -1340 {lab=VX}
N 730 -1340 1900 -1340 {lab=VCTRL}
N 700 -1340 700 -1380 {lab=VCTRL}
N 700 -1380 760 -1380 {lab=VCTRL}
N 760 -1380 760 -1340 {lab=VCTRL}
N 700 -1300 700 -1270 {lab=VCTRL}
N 700 -1270 760 -1270 {lab=VCTRL}
N 760 -1270 760 -1340 {lab=VCTRL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1180 1 0 {name=MPR2 w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR2: other half, antiparallel to MPR1 (gate and well on VX):
exponential the other way, so the element is symmetric} 800 -1150 0 0 0.15 0.15 {}
N 520 -1160 670 -1160 {lab=VX}
N 730 -1160 1900 -1160 {lab=VCTRL}
N 700 -1200 700 -1230 {lab=VX}
N 700 -1230 640 -1230 {lab=VX}
N 640 -1230 640 -1160 {lab=VX}
N 700 -1160 700 -1120 {lab=VX}
N 700 -1120 640 -1120 {lab=VX}
N 640 -1120 640 -1160 {lab=VX}
N 520 -1010 1500 -1010 {lab=VX}
N 740 -1010 740 -990 {lab=VX}
N 1120 -1010 1120 -990 {lab=VX}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -960 0 0 {name=MDM w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDM: half-size dummy, drain and
source on VX: takes back the half
of MSW's channel charge that lands
on VX at release} 620 -880 0 0 0.15 0.15 {}
N 740 -930 740 -900 {lab=VX}
N 520 -900 740 -900 {lab=VX}
N 660 -960 700 -960 {lab=PRESETB}
C {lab_pin.sym} 660 -960 0 0 {name=l24 lab=PRESETB}
N 740 -960 780 -960 {lab=AVSS}
C {lab_pin.sym} 780 -960 0 1 {name=l25 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -960 0 0 {name=MSW w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSW: preset switch: unity feedback,
VCTRL -> VREF; small so its charge is
small; R_on ~ 2 kOhm keeps the preset-
mode pole with C_in far above the
loop's crossing} 1000 -880 0 0 0.15 0.15 {}
N 1120 -930 1120 -900 {lab=VCTRL}
N 1040 -960 1080 -960 {lab=PRESET}
C {lab_pin.sym} 1040 -960 0 0 {name=l26 lab=PRESET}
N 1120 -960 1160 -960 {lab=AVSS}
C {lab_pin.sym} 1160 -960 0 1 {name=l27 lab=AVSS}
N 1120 -900 1900 -900 {lab=VCTRL}
C {lab_pin.sym} 400 -1560 0 0 {name=l30 lab=VX}
C {lab_pin.sym} -320 -780 0 0 {name=l31 lab=VP}
C {lab_pin.sym} 300 -780 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} -100 -640 0 0 {name=l33 lab=ND1}
C {lab_pin.sym} 300 -640 0 0 {name=l34 lab=ND2}
C {lab_pin.sym} -60 -460 0 1 {name=l35 lab=NC}
C {lab_pin.sym} -180 -280 0 0 {name=l36 lab=NS1}
C {lab_pin.sym} 380 -280 0 1 {name=l37 lab=NS2}
