v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wur_amp: inverting capacitive-feedback amplifier, gain C_in/C_fb = 20, around an NMOS-input current-mirror OTA} -3400 -2360 0 0 0.6 0.6 {}
T {VDET enters through C_in to the virtual ground VX (OTA - input, MN1); C_fb with the antiparallel pseudo-resistor MPR1/MPR2 closes the loop from VCTRL.
The + input VP is VREF through a matched pseudo-resistor (MPR3/MPR4) with C_in + C_fb (CP) to AVDD, so gate leakage and switch charge cancel.
VCTRL and VREF rest near AVDD - 0.3 V (wur_osc's control device is a PMOS and VREF is its replica), so the pair is NMOS and the switches PMOS.
PRESET closes MSW and MSWP through PRESETB (unity feedback, VCTRL -> VREF).
OTA: NMOS pair MN1/MN2 into PMOS diodes MP1/MP2, mirrored 1:1 to the output (MP4 sources, MP3 -> MN3/MN4 sinks, cascoded by MN3C/MN4C, self-biased).
Bias: MNT is a copy of wur_bias's NMOS diode on NBIAS; the PMOS side runs from VDDO behind the header MPHO. Supply current: 1 uA tail, 1 uA in the output branches at tt.
ENB high (power-down): the header MPHO cuts the OTA's PMOS side, NBIAS at AVSS (wur_bias) turns the tail off, MOFFO pulls VCTRL to AVSS;
PRESET is high while PD is high (the logic's reset), so MSW and MSWP tie VX to VCTRL and VP to VREF (pulled to AVSS in wur_bias).} -3400 -2290 0 0 0.3 0.3 {}
C {iopin.sym} -3400 -1900 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -3400 100 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -1760 -1560 0 0 {name=p3 lab=VDET}
C {opin.sym} 2100 -460 0 0 {name=p4 lab=VCTRL}
C {ipin.sym} -1560 -800 0 0 {name=p5 lab=VREF}
C {iopin.sym} -2100 -1600 0 1 {name=p6 lab=NBIAS}
C {ipin.sym} -2860 -1500 0 0 {name=p7 lab=PRESET}
C {ipin.sym} -3360 -1400 0 0 {name=p9 lab=ENB}
N -3400 -1900 2300 -1900 {lab=AVDD}
N -3400 100 2300 100 {lab=AVSS}
T {enable inputs, PRESET inverter} -3300 -1960 0 0 0.3 0.3 {}
T {bias: NBIAS from wur_bias} -2440 -1960 0 0 0.3 0.3 {}
T {input, + side network (VP)} -1760 -1960 0 0 0.3 0.3 {}
T {OTA} 0 -1960 0 0 0.3 0.3 {}
T {feedback network (VX to VCTRL)} 560 -1960 0 0 0.3 0.3 {}
T {enable: ENB (1 = off) from the
level above (wur_afe), no local
inverter: MPHO, MOFFO. The tail
turns off with NBIAS (wur_bias).} -3330 -1760 0 0 0.2 0.2 {}
N -3360 -1400 -3060 -1400 {lab=ENB}
C {lab_pin.sym} -3060 -1400 0 1 {name=l38 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -2700 -1560 0 0 {name=MPI2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPI2: PRESET -> PRESETB
for the PMOS switches; L 0.5u:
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
N -2380 -1900 -2380 -1790 {lab=AVDD}
N -2380 -1760 -2400 -1760 {lab=AVDD}
N -2400 -1760 -2400 -1790 {lab=AVDD}
N -2400 -1790 -2380 -1790 {lab=AVDD}
N -1760 -1560 -1650 -1560 {lab=VDET}
C {sg13g2_pr/cap_cmim.sym} -1620 -1560 1 0 {name=CIN w=12e-6 l=12e-6 m=20 model=cap_cmim spiceprefix=X}
T {CIN: C_in = 20 units of C_fb:
gain 20 set by a unit ratio;
blocks VDET's DC} -1720 -1660 0 0 0.15 0.15 {}
N -1590 -1560 520 -1560 {lab=VX}
T {+ side: VREF -> VP, the mirror image of the feedback network} -1380 -1440 0 0 0.2 0.2 {}
N -1400 -1340 -1400 -800 {lab=VREF}
N -320 -1340 -320 -720 {lab=VP}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -1320 1 1 {name=MPR3 w=0.15u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR3: + side copy of MPR1: MN2's gate leakage drops the same
voltage here as MN1's does across MPR1/MPR2, so VCTRL rests at VREF} -800 -1330 0 0 0.15 0.15 {}
N -1400 -1340 -530 -1340 {lab=VREF}
N -470 -1340 -320 -1340 {lab=VP}
N -500 -1340 -500 -1380 {lab=AVDD}
N -500 -1300 -500 -1270 {lab=VREF}
N -500 -1270 -560 -1270 {lab=VREF}
N -560 -1270 -560 -1340 {lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -1180 3 1 {name=MPR4 w=0.15u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR4: + side copy of MPR2} -680 -1150 0 0 0.15 0.15 {}
N -1400 -1160 -530 -1160 {lab=VREF}
N -470 -1160 -320 -1160 {lab=VP}
N -500 -1200 -500 -1230 {lab=VP}
N -500 -1230 -440 -1230 {lab=VP}
N -440 -1230 -440 -1160 {lab=VP}
N -500 -1160 -500 -1120 {lab=AVDD}
N -840 -1010 -320 -1010 {lab=VP}
N -840 -1010 -840 -990 {lab=VP}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -960 0 1 {name=MSWP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSWP: + side copy of MSW:
presets VP to VREF (and charges
CP at power-up)} -920 -880 0 0 0.15 0.15 {}
N -840 -930 -840 -900 {lab=VREF}
N -800 -960 -760 -960 {lab=PRESETB}
C {lab_pin.sym} -760 -960 0 1 {name=l9 lab=PRESETB}
N -840 -960 -880 -960 {lab=AVDD}
C {lab_pin.sym} -880 -960 0 0 {name=l10 lab=AVDD}
N -1400 -900 -840 -900 {lab=VREF}
N -1560 -800 -1400 -800 {lab=VREF}
N -800 -720 -320 -720 {lab=VP}
N -800 -720 -800 -630 {lab=VP}
C {sg13g2_pr/cap_cmim.sym} -800 -600 0 0 {name=CP w=12e-6 l=12e-6 m=21 model=cap_cmim spiceprefix=X}
T {CP: C_in + C_fb (21 units) on
the + input: the charge MSWP
leaves on VP then moves VCTRL
as much as MSW's on VX, in the
opposite sense, so they cancel;
to AVDD, as VREF is referred
to AVDD; also filters VREF} -730 -650 0 0 0.15 0.15 {}
N 100 -1900 100 -1790 {lab=AVDD}
N 100 -1760 120 -1760 {lab=AVDD}
N 120 -1760 120 -1790 {lab=AVDD}
N 120 -1790 100 -1790 {lab=AVDD}
N 600 -460 2100 -460 {lab=VCTRL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MOFFO w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOFFO: off: pulls VCTRL to AVSS
(defined in power-down; wur_osc's
control leg is cut by its limiter,
off with PBIAS); minimum L, off when
listening} 760 -250 0 0 0.15 0.15 {}
N 720 -460 720 -330 {lab=VCTRL}
N 720 -300 740 -300 {lab=AVSS}
N 740 -300 740 -270 {lab=AVSS}
N 740 -270 720 -270 {lab=AVSS}
N 640 -300 680 -300 {lab=ENB}
C {lab_pin.sym} 640 -300 0 0 {name=l23 lab=ENB}
N 520 -1560 520 -720 {lab=VX}
N 1900 -1460 1900 -460 {lab=VCTRL}
C {sg13g2_pr/cap_cmim.sym} 700 -1460 3 0 {name=CFB w=12e-6 l=12e-6 m=1 model=cap_cmim spiceprefix=X}
T {CFB: C_fb = one 12x12 um unit, 218 fF: leakage through the
pseudo-resistor divided by C_fb sets the high-pass, so it is large;
top plate on the virtual ground} 800 -1535 0 0 0.15 0.15 {}
N 520 -1460 670 -1460 {lab=VX}
N 730 -1460 1900 -1460 {lab=VCTRL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1320 3 0 {name=MPR1 w=0.15u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR1: pseudo-resistor half, 0.15u/12u (least I_0): gate on VCTRL,
conducts exponentially when VX rises above VCTRL; well on AVDD: its
reverse body bias (0.24 V at fast_hot) and L 12u hold the high-pass
under 100 Hz at fast_hot, where the PMOS leaks most} 800 -1330 0 0 0.15 0.15 {}
N 520 -1340 670 -1340 {lab=VX}
N 730 -1340 1900 -1340 {lab=VCTRL}
N 700 -1340 700 -1380 {lab=AVDD}
N 700 -1300 700 -1270 {lab=VCTRL}
N 700 -1270 760 -1270 {lab=VCTRL}
N 760 -1270 760 -1340 {lab=VCTRL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1180 1 0 {name=MPR2 w=0.15u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR2: other half, antiparallel to MPR1 (gate on VX, well on AVDD):
exponential the other way, so the element is symmetric} 800 -1150 0 0 0.15 0.15 {}
N 520 -1160 670 -1160 {lab=VX}
N 730 -1160 1900 -1160 {lab=VCTRL}
N 700 -1200 700 -1230 {lab=VX}
N 700 -1230 640 -1230 {lab=VX}
N 640 -1230 640 -1160 {lab=VX}
N 700 -1160 700 -1120 {lab=AVDD}
N 520 -1010 1120 -1010 {lab=VX}
N 1120 -1010 1120 -990 {lab=VX}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -960 0 0 {name=MSW w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSW: preset switch, PMOS (VCTRL ~0.7
to 1.1 V): unity feedback, VCTRL ->
VREF; 0.3u/0.5u: its off-state leakage
at fast_hot stays below the pseudo-
resistor's; R_on a few 10 kOhm keeps
the preset-mode pole above the loop's
crossing; well on AVDD} 1000 -880 0 0 0.15 0.15 {}
N 1120 -930 1120 -900 {lab=VCTRL}
N 1040 -960 1080 -960 {lab=PRESETB}
C {lab_pin.sym} 1040 -960 0 0 {name=l26 lab=PRESETB}
N 1120 -960 1160 -960 {lab=AVDD}
C {lab_pin.sym} 1160 -960 0 1 {name=l27 lab=AVDD}
N 1120 -900 1900 -900 {lab=VCTRL}
C {lab_pin.sym} 400 -1560 0 0 {name=l30 lab=VX}
C {lab_pin.sym} -500 -1380 0 1 {name=l40 lab=AVDD}
C {lab_pin.sym} -500 -1120 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 700 -1380 0 1 {name=l42 lab=AVDD}
C {lab_pin.sym} 700 -1120 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 720 -270 0 1 {name=l44 lab=AVSS}
C {lab_pin.sym} -800 -570 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 600 -460 0 0 {name=l46 lab=VCTRL}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -1700 0 1 {name=MP2 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 -1800 -120 -1730 {lab=VDDO}
N -120 -1700 -140 -1700 {lab=VDDO}
N -140 -1700 -140 -1730 {lab=VDDO}
N -140 -1730 -120 -1730 {lab=VDDO}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -1700 0 0 {name=MP4 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 40 -1800 40 -1730 {lab=VDDO}
N 40 -1700 60 -1700 {lab=VDDO}
N 60 -1700 60 -1730 {lab=VDDO}
N 60 -1730 40 -1730 {lab=VDDO}
N -80 -1700 0 -1700 {lab=D2}
N -120 -1640 -40 -1640 {lab=D2}
N -40 -1640 -40 -1700 {lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -1700 0 1 {name=MP3 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -1800 200 -1730 {lab=VDDO}
N 200 -1700 180 -1700 {lab=VDDO}
N 180 -1700 180 -1730 {lab=VDDO}
N 180 -1730 200 -1730 {lab=VDDO}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -1700 0 0 {name=MP1 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 360 -1800 360 -1730 {lab=VDDO}
N 360 -1700 380 -1700 {lab=VDDO}
N 380 -1700 380 -1730 {lab=VDDO}
N 380 -1730 360 -1730 {lab=VDDO}
N 240 -1700 320 -1700 {lab=D1}
N 360 -1640 280 -1640 {lab=D1}
N 280 -1640 280 -1700 {lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -1300 0 0 {name=MN2 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 -1670 -120 -1330 {lab=D2}
N -160 -1300 -320 -1300 {lab=VP}
C {lab_pin.sym} -120 -1300 0 1 {name=l47 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -1300 0 1 {name=MN1 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 -1670 360 -1330 {lab=D1}
N 400 -1300 520 -1300 {lab=VX}
C {lab_pin.sym} 360 -1300 0 0 {name=l48 lab=AVSS}
N -120 -1270 -120 -1200 {lab=TAIL}
N -120 -1200 360 -1200 {lab=TAIL}
N 360 -1200 360 -1270 {lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1100 0 0 {name=MNT w=8u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 120 -1130 120 -1200 {lab=TAIL}
C {lab_pin.sym} 80 -1100 0 0 {name=l49 lab=NBIAS}
N 120 -1100 140 -1100 {lab=AVSS}
N 140 -1100 140 -1070 {lab=AVSS}
N 140 -1070 120 -1070 {lab=AVSS}
C {lab_pin.sym} 120 -1070 0 0 {name=l50 lab=AVSS}
N 40 -1670 40 -930 {lab=VCTRL}
N 40 -1000 80 -1000 {lab=VCTRL}
C {lab_pin.sym} 80 -1000 0 1 {name=l51 lab=VCTRL}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -900 0 0 {name=MN4C w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -900 0 0 {name=l52 lab=N3}
C {lab_pin.sym} 40 -900 0 1 {name=l53 lab=AVSS}
N 40 -870 40 -730 {lab=S4}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -700 0 0 {name=MN4 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -700 0 1 {name=l54 lab=AVSS}
C {lab_pin.sym} 40 -670 0 1 {name=l55 lab=AVSS}
N 200 -1670 200 -930 {lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -900 0 1 {name=MN3C w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -900 0 1 {name=l56 lab=N3}
C {lab_pin.sym} 200 -900 0 0 {name=l57 lab=AVSS}
N 200 -870 200 -730 {lab=S3}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -700 0 1 {name=MN3 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -700 0 0 {name=l58 lab=AVSS}
C {lab_pin.sym} 200 -670 0 0 {name=l59 lab=AVSS}
N 0 -700 0 -640 {lab=S3}
N 0 -640 240 -640 {lab=S3}
N 240 -640 240 -700 {lab=S3}
N 240 -700 280 -700 {lab=S3}
N 280 -700 280 -800 {lab=S3}
N 280 -800 200 -800 {lab=S3}
T {MP1..MP4: 32u/2u, W/L 16 for weak
inversion at 0.5 uA: Vsg ~0.3 V leaves the
pair 0.2 V of Vds at fast_hot, where VREF
is only 0.24 V under AVDD; L 2u for V_A.
B = 1: MP4 copies MP2, MP3 copies MP1} -300 -1880 0 0 0.12 0.12 {}
T {MN2: + input (VP)
MN1: - input (VX)
16u/1u each: weak
inversion, gm/Id ~27;
common centroid} -300 -1260 0 0 0.12 0.12 {}
T {MNT: tail 4 x 250 nA = 1 uA:
4 x 8u/2u on NBIAS, the beta
multiplier's NMOS gate line
(its diode is 2 x 4u/2u)} 150 -1130 0 0 0.12 0.12 {}
T {MN3C, MN4C: cascodes of the
output mirror, 4u/1u, gates on
MN3C's own drain N3 (a stacked
diode): MN4's drain then sits at
MN3's (S3 = S4 within 25 mV), so
no systematic offset; A0 ~38 ->
~50 dB at tt. With gates on VREF
MN3C ran in triode, MN4 got 0.36 V
more drain and the OTA 9 mV of
offset (33 mV at fast_hot)} -300 -860 0 0 0.12 0.12 {}
T {MN3, MN4: mirror of the
MP3 branch onto the output,
4u/2u, weak inversion (Vgs
~0.25 V keeps the stack low
for VCTRL at slow_cold)} 300 -760 0 0 0.12 0.12 {}
C {lab_pin.sym} -320 -780 0 0 {name=l31 lab=VP}
C {lab_pin.sym} 240 -1200 0 1 {name=l32 lab=TAIL}
C {lab_pin.sym} 280 -1640 0 0 {name=l33 lab=D1}
C {lab_pin.sym} -40 -1640 0 1 {name=l34 lab=D2}
C {lab_pin.sym} 200 -1000 0 0 {name=l35 lab=N3}
C {lab_pin.sym} 200 -780 0 0 {name=l36 lab=S3}
C {lab_pin.sym} 40 -800 0 1 {name=l37 lab=S4}
N -120 -1800 360 -1800 {lab=VDDO}
C {lab_pin.sym} 280 -1800 0 1 {name=l60 lab=VDDO}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1850 0 0 {name=MPHO w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -1900 120 -1880 {lab=AVDD}
N 120 -1850 140 -1850 {lab=AVDD}
N 140 -1850 140 -1880 {lab=AVDD}
N 140 -1880 120 -1880 {lab=AVDD}
N 120 -1820 120 -1800 {lab=VDDO}
C {lab_pin.sym} 80 -1850 0 0 {name=l61 lab=ENB}
T {MPHO: the OTA's PMOS header,
4u/0.5u, off in power-down (ENB):
with an NMOS tail the lv NMOS leak
(about 0.4 uA at fast_hot, copied by
the mirrors) had no other stop;
~5 mV at 2.6 uA} -300 -2000 0 0 0.12 0.12 {}
