v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -3100 -660 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -3100 -20 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -940 -560 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -2540 -390 0 0 {name=p4 lab=IOSC}
C {ipin.sym} -940 -410 0 0 {name=p8 lab=PBIAS}
C {ipin.sym} -3020 -420 0 0 {name=p5 lab=EN}
C {ipin.sym} -3020 -340 0 0 {name=p7 lab=ENB}
C {opin.sym} 4380 -215 0 0 {name=p6 lab=TAP[4:0]}
N -3100 -660 4010 -660 {lab=AVDD}
N -3100 -20 4200 -20 {lab=AVSS}
T {wur_osc: five-stage current-starved ring oscillator with its control leg, floor, ceiling, power-down switches; its five nodes are the taps} -3100 -1000 0 0 0.6 0.6 {}
T {VCTRL is the gate of MCTL (16u/1u PMOS, weak inversion), the control device; it sources the control current through the limiter MLIM into the NMOS
diode MNB, together with the floor current IOSC from wur_bias. MNB's gate line (IOSC) starves each stage's NMOS (MNS, 1:2 of MNB) and, through MNP into the
PMOS diode MPD, each stage's PMOS (MPS, 1:1 of MPD); f0 = 4.56 MHz at tt (wake, schematic). A carrier lowers VCTRL (the amplifier inverts), so it RAISES
the frequency; the logic takes the sign from the preamble.
f follows I(MCTL) + IOSC, so df/f = (I_MCTL / I_total) gm/I of MCTL at rest: 1.90 %/mV at tt, 1.48 %/mV at fast_hot (step bench, schematic).
MCTL's rest current is set by VREF = AVDD - Vsg of its replica MREP in wur_bias; VCTRL rests at VREF, at least 0.7 V at every corner, so the amplifier's
output stage has room.
Floor: IOSC (a third of the control leg's rest current) flows whatever VCTRL does: f >= 0.31 f0. Ceiling: MLIM, a PMOS on wur_bias's PBIAS in MCTL's
drain, saturates near 4 x the control leg's rest current (f <= 3.3 f0, block runs); below that it is a cascode: MCTL's source stays on AVDD, so
the limiter costs no gain by degeneration (a source limiter cost about 25 percent).
EN and its complement ENB (1 = off) both come from wur_afe: no local inverter. EN gates the pull-up MPBU, ENB the five node pull-downs MNR0..MNR4.
Taps: the ring's nodes TAP[0..4] themselves, each loaded by its route (CWT, 4 fF) and the logic's first stdcell input, the crossing into DVDD; tap buffers
inside the cell gave only fast edges (design review R10). Each node also drives the next stage's gates only, so the five loads are equal.
EN low (ENB high): PB at AVDD (every PMOS starving device off); VCTRL at AVDD (wur_amp) and PBIAS at AVDD (wur_bias), so MCTL and MLIM are off; with no
floor current IOSC sits at AVSS through MNB; all five nodes and so every TAP low (MNR0..MNR4). At EN the nodes rise together from AVSS and the ring's
odd loop leaves that common mode within a few stage delays.} -3100 -930 0 0 0.3 0.3 {}
T {Enable inputs EN and ENB (both from wur_afe)} -3080 40 0 0 0.3 0.3 {}
T {EN (1 = on): gate of the PMOS pull-up MPBU} -3080 80 0 0 0.2 0.2 {}
T {ENB (1 = off): gates of the node pull-downs MNR0..MNR4} -3080 112 0 0 0.2 0.2 {}
T {CW9 4f: wire-load estimate, 20 um of ENB} -3080 144 0 0 0.2 0.2 {}
T {Stage 0: TAP[4] -> TAP[0]} 460 40 0 0 0.3 0.3 {}
T {MPS0 1u/0.37u x7: PMOS starving device, 1:1 copy of MPD (its share of the leg, about 200 nA at rest at tt,
sets f0 with MNS): charges the node} 460 80 0 0 0.2 0.2 {}
T {MPW0 0.6u/0.2u: switching PMOS (ring sized for f0 near 5 MHz at tt); its gate and the NMOS's
set most of the next node's load} 460 112 0 0 0.2 0.2 {}
T {MNW0 0.3u/0.2u: switching NMOS} 460 144 0 0 0.2 0.2 {}
T {MNS0 2.35u/0.5u: NMOS starving device, one unit of MNB (half the leg's current; sets f0 with MPS): discharges the node} 460 164 0 0 0.2 0.2 {}
T {CWR0 1f: wire-load estimate, 5 um, stage to stage}
T {MNR0 0.15u/0.5u: power-down: TAP[0] low (as MNR1)} 460 288 0 0 0.2 0.2 {} 460 308 0 0 0.2 0.2 {}
T {CWT0 4f: wire-load estimate, 20 um of tap route to the logic's first stdcell} 460 328 0 0 0.2 0.2 {}
T {Stage 1: TAP[0] -> TAP[1]} 1220 40 0 0 0.3 0.3 {}
T {MPS1, MPW1, MNW1, MNS1, CWR1, CWT1: as stage 0} 1220 80 0 0 0.2 0.2 {}
T {MNR1 0.15u/0.5u: power-down: TAP[1] low; 0.5u: a 0.3u/0.13u switch leaked 19 nA at fast_hot
with the node high, and a long gate leaks in power-down} 1220 100 0 0 0.2 0.2 {}
T {Stage 2: TAP[1] -> TAP[2]} 1980 40 0 0 0.3 0.3 {}
T {MPS2, MPW2, MNW2, MNS2, CWR2, CWT2: as stage 0} 1980 80 0 0 0.2 0.2 {}
T {Stage 3: TAP[2] -> TAP[3]} 2740 40 0 0 0.3 0.3 {}
T {MPS3, MPW3, MNW3, MNS3, CWR3, CWT3: as stage 0} 2740 80 0 0 0.2 0.2 {}
T {MNR3 0.15u/0.5u: as MNR1 (power-down: TAP[3] low)} 2740 100 0 0 0.2 0.2 {}
T {Stage 4: TAP[3] -> TAP[4]} 3500 40 0 0 0.3 0.3 {}
T {MPS4, MPW4, MNW4, MNS4, CWR4, CWT4: as stage 0} 3500 80 0 0 0.2 0.2 {}
T {MNR4 0.15u/0.5u: as MNR1 (power-down: TAP[4] low)} 3500 100 0 0 0.2 0.2 {}
T {TAP[4] returns over the top to stage 0's input} 3000 -750 0 0 0.3 0.3 {}
T {TAP[0] .. TAP[4] (the ring nodes) form the output bus} 4300 -260 0 0 0.2 0.2 {}
N -3020 -420 -2880 -420 {lab=EN}
C {lab_pin.sym} -2880 -420 0 1 {name=l1 lab=EN}
N -3020 -340 -2800 -340 {lab=ENB}
C {lab_pin.sym} -2900 -340 0 1 {name=l2 lab=ENB}
C {capa.sym} -2800 -310 0 0 {name=CW9 value=4f m=1}
N -2800 -280 -2800 -20 {lab=AVSS}
N -2540 -390 -780 -390 {lab=IOSC}
N -860 -410 -860 -460 {lab=PBIAS}
N -860 -460 -820 -460 {lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -560 0 0 {name=MCTL w=16u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 -660 -780 -590 {lab=AVDD}
N -780 -560 -750 -560 {lab=AVDD}
N -750 -560 -750 -590 {lab=AVDD}
N -750 -590 -780 -590 {lab=AVDD}
N -780 -530 -780 -490 {lab=CS}
N -420 -620 3500 -620 {lab=PB}
C {lab_pin.sym} -500 -620 0 1 {name=l13 lab=PB}
N -780 -460 -750 -460 {lab=AVDD}
N -750 -460 -750 -560 {lab=AVDD}
N -780 -200 -750 -200 {lab=AVSS}
N -750 -200 -750 -170 {lab=AVSS}
N -750 -170 -780 -170 {lab=AVSS}
N -780 -170 -780 -20 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -560 0 0 {name=MPBU w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -600 -660 -600 -590 {lab=AVDD}
N -600 -560 -570 -560 {lab=AVDD}
N -570 -560 -570 -590 {lab=AVDD}
N -570 -590 -600 -590 {lab=AVDD}
C {lab_pin.sym} -640 -560 0 0 {name=l16 lab=EN}
N -420 -620 -420 -590 {lab=PB}
C {capa.sym} -420 -560 0 0 {name=CW1 value=6f m=1}
N -420 -530 -420 -20 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=MPD w=1u l=0.37u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
N -240 -620 -240 -560 {lab=PB}
N -240 -560 -220 -560 {lab=PB}
N -180 -660 -180 -590 {lab=AVDD}
N -180 -560 -150 -560 {lab=AVDD}
N -150 -560 -150 -590 {lab=AVDD}
N -150 -590 -180 -590 {lab=AVDD}
N -180 -530 -180 -150 {lab=PB}
C {lab_pin.sym} -180 -500 0 1 {name=l17 lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=MNP w=2.35u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -240 -120 -220 -120 {lab=IOSC}
N -240 -120 -240 -60 {lab=IOSC}
N -240 -60 3500 -60 {lab=IOSC}
N -180 -120 -150 -120 {lab=AVSS}
C {capa.sym} 40 -420 0 0 {name=CW2 value=6f m=1}
N 40 -390 40 -20 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=MPS0 w=1u l=0.37u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
N 520 -660 520 -590 {lab=AVDD}
N 520 -560 560 -560 {lab=AVDD}
N 560 -560 560 -590 {lab=AVDD}
N 560 -590 520 -590 {lab=AVDD}
N 460 -620 460 -560 {lab=PB}
N 460 -560 480 -560 {lab=PB}
N 520 -530 520 -500 {lab=SP0}
C {lab_pin.sym} 520 -515 0 1 {name=lsp0 lab=SP0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -470 0 0 {name=MPW0 w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -470 560 -470 {lab=AVDD}
N 560 -470 560 -560 {lab=AVDD}
N 480 -470 480 -250 {lab=TAP[4]}
N 520 -440 520 -280 {lab=TAP[0]}
N 520 -410 1240 -410 {lab=TAP[0]}
C {lab_pin.sym} 1170 -410 0 1 {name=lr0 lab=TAP[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MNW0 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -250 560 -250 {lab=AVSS}
N 560 -250 560 -120 {lab=AVSS}
N 520 -220 520 -150 {lab=SN0}
C {lab_pin.sym} 520 -185 0 1 {name=lsn0 lab=SN0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MNS0 w=2.35u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -120 560 -120 {lab=AVSS}
N 560 -120 560 -90 {lab=AVSS}
N 560 -90 520 -90 {lab=AVSS}
N 520 -90 520 -20 {lab=AVSS}
N 460 -60 460 -120 {lab=IOSC}
N 460 -120 480 -120 {lab=IOSC}
N 760 -410 760 -370 {lab=TAP[0]}
C {capa.sym} 760 -340 0 0 {name=CWR0 value=1f m=1}
N 760 -310 760 -20 {lab=AVSS}
N 1060 -215 1160 -215 {lab=TAP[0]}
C {lab_pin.sym} 1095 -215 0 1 {name=ltap0 lab=TAP[0]}
N 1160 -215 1160 -200 {lab=TAP[0]}
C {capa.sym} 1160 -170 0 0 {name=CWT0 value=4f m=1}
N 1160 -140 1160 -20 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -560 0 0 {name=MPS1 w=1u l=0.37u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
N 1280 -660 1280 -590 {lab=AVDD}
N 1280 -560 1320 -560 {lab=AVDD}
N 1320 -560 1320 -590 {lab=AVDD}
N 1320 -590 1280 -590 {lab=AVDD}
N 1220 -620 1220 -560 {lab=PB}
N 1220 -560 1240 -560 {lab=PB}
N 1280 -530 1280 -500 {lab=SP1}
C {lab_pin.sym} 1280 -515 0 1 {name=lsp1 lab=SP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -470 0 0 {name=MPW1 w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 -470 1320 -470 {lab=AVDD}
N 1320 -470 1320 -560 {lab=AVDD}
N 1240 -470 1240 -250 {lab=TAP[0]}
N 1280 -440 1280 -280 {lab=TAP[1]}
N 1280 -410 2000 -410 {lab=TAP[1]}
C {lab_pin.sym} 1930 -410 0 1 {name=lr1 lab=TAP[1]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -250 0 0 {name=MNW1 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -250 1320 -250 {lab=AVSS}
N 1320 -250 1320 -120 {lab=AVSS}
N 1280 -220 1280 -150 {lab=SN1}
C {lab_pin.sym} 1280 -185 0 1 {name=lsn1 lab=SN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -120 0 0 {name=MNS1 w=2.35u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -120 1320 -120 {lab=AVSS}
N 1320 -120 1320 -90 {lab=AVSS}
N 1320 -90 1280 -90 {lab=AVSS}
N 1280 -90 1280 -20 {lab=AVSS}
N 1220 -60 1220 -120 {lab=IOSC}
N 1220 -120 1240 -120 {lab=IOSC}
N 1520 -410 1520 -370 {lab=TAP[1]}
C {capa.sym} 1520 -340 0 0 {name=CWR1 value=1f m=1}
N 1520 -310 1520 -20 {lab=AVSS}
N 1820 -215 1920 -215 {lab=TAP[1]}
C {lab_pin.sym} 1855 -215 0 1 {name=ltap1 lab=TAP[1]}
N 1920 -215 1920 -200 {lab=TAP[1]}
C {capa.sym} 1920 -170 0 0 {name=CWT1 value=4f m=1}
N 1920 -140 1920 -20 {lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -360 0 0 {name=MNR1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1430 -410 1430 -390 {lab=TAP[1]}
N 1430 -330 1430 -20 {lab=AVSS}
N 1430 -360 1460 -360 {lab=AVSS}
N 1460 -360 1460 -330 {lab=AVSS}
N 1460 -330 1430 -330 {lab=AVSS}
C {lab_pin.sym} 1390 -360 0 0 {name=lenr1 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -560 0 0 {name=MPS2 w=1u l=0.37u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
N 2040 -660 2040 -590 {lab=AVDD}
N 2040 -560 2080 -560 {lab=AVDD}
N 2080 -560 2080 -590 {lab=AVDD}
N 2080 -590 2040 -590 {lab=AVDD}
N 1980 -620 1980 -560 {lab=PB}
N 1980 -560 2000 -560 {lab=PB}
N 2040 -530 2040 -500 {lab=SP2}
C {lab_pin.sym} 2040 -515 0 1 {name=lsp2 lab=SP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -470 0 0 {name=MPW2 w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2040 -470 2080 -470 {lab=AVDD}
N 2080 -470 2080 -560 {lab=AVDD}
N 2000 -470 2000 -250 {lab=TAP[1]}
N 2040 -440 2040 -280 {lab=TAP[2]}
N 2040 -410 2760 -410 {lab=TAP[2]}
C {lab_pin.sym} 2690 -410 0 1 {name=lr2 lab=TAP[2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -250 0 0 {name=MNW2 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 -250 2080 -250 {lab=AVSS}
N 2080 -250 2080 -120 {lab=AVSS}
N 2040 -220 2040 -150 {lab=SN2}
C {lab_pin.sym} 2040 -185 0 1 {name=lsn2 lab=SN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -120 0 0 {name=MNS2 w=2.35u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 -120 2080 -120 {lab=AVSS}
N 2080 -120 2080 -90 {lab=AVSS}
N 2080 -90 2040 -90 {lab=AVSS}
N 2040 -90 2040 -20 {lab=AVSS}
N 1980 -60 1980 -120 {lab=IOSC}
N 1980 -120 2000 -120 {lab=IOSC}
N 2280 -410 2280 -370 {lab=TAP[2]}
C {capa.sym} 2280 -340 0 0 {name=CWR2 value=1f m=1}
N 2280 -310 2280 -20 {lab=AVSS}
N 2580 -215 2680 -215 {lab=TAP[2]}
C {lab_pin.sym} 2615 -215 0 1 {name=ltap2 lab=TAP[2]}
N 2680 -215 2680 -200 {lab=TAP[2]}
C {capa.sym} 2680 -170 0 0 {name=CWT2 value=4f m=1}
N 2680 -140 2680 -20 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -560 0 0 {name=MPS3 w=1u l=0.37u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
N 2800 -660 2800 -590 {lab=AVDD}
N 2800 -560 2840 -560 {lab=AVDD}
N 2840 -560 2840 -590 {lab=AVDD}
N 2840 -590 2800 -590 {lab=AVDD}
N 2740 -620 2740 -560 {lab=PB}
N 2740 -560 2760 -560 {lab=PB}
N 2800 -530 2800 -500 {lab=SP3}
C {lab_pin.sym} 2800 -515 0 1 {name=lsp3 lab=SP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -470 0 0 {name=MPW3 w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2800 -470 2840 -470 {lab=AVDD}
N 2840 -470 2840 -560 {lab=AVDD}
N 2760 -470 2760 -250 {lab=TAP[2]}
N 2800 -440 2800 -280 {lab=TAP[3]}
N 2800 -410 3520 -410 {lab=TAP[3]}
C {lab_pin.sym} 3450 -410 0 1 {name=lr3 lab=TAP[3]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -250 0 0 {name=MNW3 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2800 -250 2840 -250 {lab=AVSS}
N 2840 -250 2840 -120 {lab=AVSS}
N 2800 -220 2800 -150 {lab=SN3}
C {lab_pin.sym} 2800 -185 0 1 {name=lsn3 lab=SN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -120 0 0 {name=MNS3 w=2.35u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2800 -120 2840 -120 {lab=AVSS}
N 2840 -120 2840 -90 {lab=AVSS}
N 2840 -90 2800 -90 {lab=AVSS}
N 2800 -90 2800 -20 {lab=AVSS}
N 2740 -60 2740 -120 {lab=IOSC}
N 2740 -120 2760 -120 {lab=IOSC}
N 3040 -410 3040 -370 {lab=TAP[3]}
C {capa.sym} 3040 -340 0 0 {name=CWR3 value=1f m=1}
N 3040 -310 3040 -20 {lab=AVSS}
N 3340 -215 3440 -215 {lab=TAP[3]}
C {lab_pin.sym} 3375 -215 0 1 {name=ltap3 lab=TAP[3]}
N 3440 -215 3440 -200 {lab=TAP[3]}
C {capa.sym} 3440 -170 0 0 {name=CWT3 value=4f m=1}
N 3440 -140 3440 -20 {lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2930 -360 0 0 {name=MNR3 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2950 -410 2950 -390 {lab=TAP[3]}
N 2950 -330 2950 -20 {lab=AVSS}
N 2950 -360 2980 -360 {lab=AVSS}
N 2980 -360 2980 -330 {lab=AVSS}
N 2980 -330 2950 -330 {lab=AVSS}
C {lab_pin.sym} 2910 -360 0 0 {name=lenr3 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -560 0 0 {name=MPS4 w=1u l=0.37u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
N 3560 -660 3560 -590 {lab=AVDD}
N 3560 -560 3600 -560 {lab=AVDD}
N 3600 -560 3600 -590 {lab=AVDD}
N 3600 -590 3560 -590 {lab=AVDD}
N 3500 -620 3500 -560 {lab=PB}
N 3500 -560 3520 -560 {lab=PB}
N 3560 -530 3560 -500 {lab=SP4}
C {lab_pin.sym} 3560 -515 0 1 {name=lsp4 lab=SP4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -470 0 0 {name=MPW4 w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3560 -470 3600 -470 {lab=AVDD}
N 3600 -470 3600 -560 {lab=AVDD}
N 3520 -470 3520 -250 {lab=TAP[3]}
N 3560 -440 3560 -280 {lab=TAP[4]}
N 3560 -410 4280 -410 {lab=TAP[4]}
C {lab_pin.sym} 4210 -410 0 1 {name=lr4 lab=TAP[4]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -250 0 0 {name=MNW4 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3560 -250 3600 -250 {lab=AVSS}
N 3600 -250 3600 -120 {lab=AVSS}
N 3560 -220 3560 -150 {lab=SN4}
C {lab_pin.sym} 3560 -185 0 1 {name=lsn4 lab=SN4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -120 0 0 {name=MNS4 w=2.35u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3560 -120 3600 -120 {lab=AVSS}
N 3600 -120 3600 -90 {lab=AVSS}
N 3600 -90 3560 -90 {lab=AVSS}
N 3560 -90 3560 -20 {lab=AVSS}
N 3500 -60 3500 -120 {lab=IOSC}
N 3500 -120 3520 -120 {lab=IOSC}
N 3800 -410 3800 -370 {lab=TAP[4]}
C {capa.sym} 3800 -340 0 0 {name=CWR4 value=1f m=1}
N 3800 -310 3800 -20 {lab=AVSS}
N 4100 -215 4200 -215 {lab=TAP[4]}
C {lab_pin.sym} 4135 -215 0 1 {name=ltap4 lab=TAP[4]}
N 4200 -215 4200 -200 {lab=TAP[4]}
C {capa.sym} 4200 -170 0 0 {name=CWT4 value=4f m=1}
N 4200 -140 4200 -20 {lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3690 -360 0 0 {name=MNR4 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3710 -410 3710 -390 {lab=TAP[4]}
N 3710 -330 3710 -20 {lab=AVSS}
N 3710 -360 3740 -360 {lab=AVSS}
N 3740 -360 3740 -330 {lab=AVSS}
N 3740 -330 3710 -330 {lab=AVSS}
C {lab_pin.sym} 3670 -360 0 0 {name=lenr4 lab=ENB}
N 4280 -410 4280 -720 {lab=TAP[4]}
N 4280 -720 420 -720 {lab=TAP[4]}
N 420 -720 420 -410 {lab=TAP[4]}
N 420 -410 480 -410 {lab=TAP[4]}
C {lab_pin.sym} 2400 -720 0 1 {name=lfb lab=TAP[4]}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -360 0 0 {name=MNR0 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 670 -410 670 -390 {lab=TAP[0]}
N 670 -330 670 -20 {lab=AVSS}
N 670 -360 700 -360 {lab=AVSS}
N 700 -360 700 -330 {lab=AVSS}
N 700 -330 670 -330 {lab=AVSS}
C {lab_pin.sym} 630 -360 0 0 {name=lenr0 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 -360 0 0 {name=MNR2 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2190 -410 2190 -390 {lab=TAP[2]}
N 2190 -330 2190 -20 {lab=AVSS}
N 2190 -360 2220 -360 {lab=AVSS}
N 2220 -360 2220 -330 {lab=AVSS}
N 2220 -330 2190 -330 {lab=AVSS}
C {lab_pin.sym} 2150 -360 0 0 {name=lenr2 lab=ENB}
N 1160 -410 1160 -215 {lab=TAP[0]}
N 1920 -410 1920 -215 {lab=TAP[1]}
N 2680 -410 2680 -215 {lab=TAP[2]}
N 3440 -410 3440 -215 {lab=TAP[3]}
N 4200 -410 4200 -215 {lab=TAP[4]}
T {MNR2 0.15u/0.5u: as MNR1 (power-down: TAP[2] low)} 1980 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -460 0 0 {name=MLIM w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -940 -560 -820 -560 {lab=VCTRL}
N -940 -410 -860 -410 {lab=PBIAS}
C {capa.sym} -900 -530 0 0 {name=CW3 value=2f m=1}
C {lab_pin.sym} -900 -500 0 0 {name=l18 lab=AVSS}
N -780 -430 -780 -230 {lab=IOSC}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=MNB w=2.35u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N -820 -200 -840 -200 {lab=IOSC}
N -840 -200 -840 -260 {lab=IOSC}
N -840 -260 -780 -260 {lab=IOSC}
N -840 -200 -840 -60 {lab=IOSC}
N -840 -60 -240 -60 {lab=IOSC}
C {lab_pin.sym} -600 -530 0 1 {name=l19 lab=PB}
N -240 -560 -240 -520 {lab=PB}
N -240 -520 -180 -520 {lab=PB}
C {lab_pin.sym} 40 -450 0 0 {name=l20 lab=IOSC}
C {lab_pin.sym} -780 -510 0 1 {name=l21 lab=CS}
T {Control leg: MCTL (VCTRL), MLIM ceiling, MNB diode with the floor IOSC} -2560 40 0 0 0.3 0.3 {}
T {MCTL 16u/1u: PMOS control device, W/L = 16 keeps its ~180 nA rest current in weak inversion (gm/Id 28/V at tt): the ring's gain; bulk at AVDD} -2560 80 0 0 0.2 0.2 {}
T {MLIM 2u/1u: ceiling, on wur_bias's PBIAS: saturates near 4 x MCTL's rest current (f <= 3.3 f0 at every corner); at rest it leaves MCTL ~60 mV of Vsd;
small gate: a 10u/4u limiter's Cgs coupled MCTL's drain into PBIAS, the beta multiplier's line, and turned the amplifier's loop phase up (listen PM lost)} -2560 100 0 0 0.2 0.2 {}
T {MNB 2.35u/0.5u x2: NMOS diode of the control and floor currents (the net IOSC), twice each MNS, so each stage gets half the leg's current} -2560 120 0 0 0.2 0.2 {}
T {CW3 2f: wire-load estimate, 10 um of VCTRL} -2560 140 0 0 0.2 0.2 {}
T {PMOS bias line: MNP into MPD} -260 40 0 0 0.3 0.3 {}
T {MNP 2.35u/0.5u: copy of one MNB unit: half the leg's current into MPD} -260 80 0 0 0.2 0.2 {}
T {MPD 1u/0.37u x7: PMOS diode, the same device as MPS (1:1)} -260 100 0 0 0.2 0.2 {}
T {MPBU 0.3u/0.5u: power-down: PB to AVDD (all PMOS starving devices off)} -260 120 0 0 0.2 0.2 {}
T {CW1 6f: wire-load estimate, 30 um, PB along the ring} -260 140 0 0 0.2 0.2 {}
T {CW2 6f: wire-load estimate, 30 um, IOSC along the ring} -260 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 -120 0 1 {name=l22 lab=AVSS}
N -180 -90 -120 -90 {lab=NPS}
N -120 -90 -120 -180 {lab=NPS}
N -120 -180 120 -180 {lab=NPS}
N 120 -180 120 -160 {lab=NPS}
C {lab_pin.sym} 0 -180 0 1 {name=l23 lab=NPS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -130 0 0 {name=MNPF w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -130 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 120 -100 0 1 {name=l25 lab=AVSS}
N 120 -130 140 -130 {lab=AVSS}
C {lab_pin.sym} 140 -130 0 1 {name=l26 lab=AVSS}
T {MNPF 2u/0.13u: footer of MNP, on while EN: in power-down MPBU holds PB at AVDD and MNP alone (W/L 4.7, Vgs = 0) leaked 34 nA at fast_hot} -260 180 0 0 0.2 0.2 {}
