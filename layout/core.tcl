# Amble-wake drawn core: the leaf cells drawn with the kit's Magic device generators, wired with
# paint and box commands.  One proc a cell; each writes CELL.mag (with its generated devices) and
# magic/CELL.gds in build/layout.  The poly resistors still lack EXTBlock in that GDS:
# layout/extblock.py adds it and writes build/layout/CELL.gds, the layout that sign-off reads.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
#
# Coordinates are in um, from the cell's lower-left corner.  Layers: m1..m5 metals, m6 TopMetal1,
# via1..via4 the cuts between them, via5 TopVia1.

set cells {wur_det wur_amp}
set out build/layout

random seed 2718
snap internal
file mkdir $out/magic
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
cd $out

# ---- drawing helpers ---------------------------------------------------------------------------
# A cell drawn by mirror halves sets ::W to its width and ::mir to 1 while it draws the right half:
# every x then reads W - x.
set W 0
set mir 0
proc X {x} { if {$::mir} { return [expr {$::W - $x}] } { return $x } }
proc r {layer x1 y1 x2 y2} {
    set a [X $x1]; set b [X $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    box ${a}um ${y1}um ${b}um ${y2}um
    paint $layer
}
# A cut region d x d centred at (x, y) between metal lo and lo+1, each metal 0.05 um beyond it
# (Via1..Via4: V*.a 0.19 cut, V*.c/c1 enclosure).
proc via {lo x y {d 0.2}} {
    set h [expr {$d / 2.0}]; set p [expr {$h + 0.05}]
    r m$lo [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    r m[expr {$lo + 1}] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    r via$lo [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# Cuts from metal lo up to metal hi at one place; pads 0.42 um square (M2..M4 minimum area).
proc stack {lo hi x y} {
    for {set m $lo} {$m < $hi} {incr m} { via $m $x $y 0.32 }
}
# Via1 and Via2 stacked on a Metal1 wire: a 0.42-um Metal2 pad (M2.d)
proc vias12 {x y} {
    via 1 $x $y; via 2 $x $y
    r m2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}
# Place generator device gen with its lower-left corner at (x, y); on the mirrored half the device
# (symmetric in x) is placed so that it mirrors the left half's one.
proc dev {gen name x y width args} {
    if {$::mir} { set x [expr {$::W - $x - $width}] }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$gen $name {*}$args doports 0
}
# A port label on a metal at (x, y), numbered in the cell's port order.
proc pin {name layer x y idx} {
    set x [X $x]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $idx
    select clear
}

# ---- wur_det -------------------------------------------------------------------------------------
# Two stacked NMOS source followers (xschem/wur_det.sch).  Mirror halves: stage 1 (CC1, R1, M1,
# MS1/MD1, MOFF3) on the left, stage 2 (CC2, R2, M2, MS2/MD2, MOFF4) on the right; the header MPH,
# CD and the RFIN feed on the axis.  The five MIM caps (Metal5 bottom plate, TopMetal1 top plate)
# lie in one row over the devices, which use Metal1..Metal3 beneath them:
#   x: CS1 | CC1 | CD | CC2 | CS2, 0.6 um apart (M5.f: Metal5 wider than 10 um).
# Each top plate leaves its cap by a TopMetal1 tab into a 1.3-um channel along the top edge, where a
# TopVia1/Via4/Via3 stack takes it down to Metal3.  Under the caps, from the bottom: the AVSS rail
# (Metal1 on a substrate tie), the two mirror rows, the resistors and followers.
proc wur_det {} {
    set ::W 82.4
    set ::mir 0
    set W $::W
    set yc 0.6                  ;# caps' bottom edge: room below for the Via4 to their bottom plates
    set ys 20.46                ;# centre of the top-plate stacks, 0.35 um above the caps' Metal5
    set yt 21.09                ;# top edge: TopMetal1 0.32 um beyond TopVia1

    # -- MIM caps: CS1, CC1, CD, CC2, CS2 (cap_cmim draws Metal5 0.6 um beyond the MIM) --
    dev cap_cmim CS1  0.0 $yc 19.2 w 18 l 18
    dev cap_cmim CC1 19.8 [expr {$yc + 8.0}] 11.2 w 10 l 10
    dev cap_cmim CD  31.6 $yc 19.2 w 18 l 18
    set ::mir 1
    dev cap_cmim CC2 19.8 [expr {$yc + 8.0}] 11.2 w 10 l 10
    dev cap_cmim CS2  0.0 $yc 19.2 w 18 l 18
    set ::mir 0

    # -- AVSS rail: Metal1 over a substrate tie along the bottom edge (LU.b: every NMOS within 20 um) --
    r m1 0 0 $W 0.9
    r psd 0.3 0.15 [expr {$W - 0.3}] 0.65
    r psc 0.4 0.25 [expr {$W - 0.4}] 0.55
    # bottom plates of CS1, CD, CS2 to the rail: Via4 in a Metal5 tab below each plate, 0.85 um
    # from its MIM (Via4 must not reach a MIM's bottom plate under the MIM)
    foreach x {9.6 36.0 46.4 72.8} {
        stack 1 4 $x 0.25
        via 4 $x 0.25
        r m5 [expr {$x - 0.5}] 0.04 [expr {$x + 0.5}] [expr {$yc + 0.1}]
    }

    # -- top-plate stacks in the channel: TopMetal1 tab, TopVia1, Via4, Via3 (and Via2 for the gates) --
    foreach {x lo} {17.58 3  21.42 2  41.2 3  60.98 2  64.82 3} {
        r m6 [expr {$x - 0.82}] [expr {$yc + 18.0}] [expr {$x + 0.82}] $yt
        r m5 [expr {$x - 0.31}] [expr {$ys - 0.31}] [expr {$x + 0.31}] [expr {$ys + 0.31}]
        r via5 [expr {$x - 0.31}] [expr {$ys - 0.31}] [expr {$x + 0.31}] [expr {$ys + 0.31}]
        stack $lo 5 $x $ys
    }

    # -- RFIN: the two coupling caps' bottom plates joined by Metal4 under CD, fed from the axis;
    #    Via4 in a Metal5 tab below each plate, 0.95 um from its MIM --
    foreach ::mir {0 1} {
        r m5 29.35 7.9 31.0 [expr {$yc + 8.1}]
        foreach x {29.6 30.1 30.6} { via 4 $x 8.15 }
    }
    set ::mir 0
    r m4 29.35 7.9 [expr {$W - 29.35}] 8.4
    r m4 41.0 0 41.4 8.4

    # -- the header MPH on the axis, in its own n-well with a 1-um n-tap (AVDD) --
    dev sg13_lv_pmos MPH 40.3 7.5 1.8 w 2 l 0.5 nf 1 m 1 viagate 0
    r nwell 40.3 7.56 43.9 10.18
    r nsd 42.4 7.8 43.4 9.9
    r nsc 42.55 7.95 43.25 9.75
    r m1 42.5 7.9 43.3 9.8
    r m1 41.49 8.6 42.6 9.0                 ;# source to the tap
    via 1 42.9 8.2
    r m2 42.75 0 43.05 8.35                 ;# AVDD down to the bottom edge
    r m1 40.97 2.85 41.43 7.73              ;# gate down to the ENB bus
    r m1 40.97 10.01 41.43 10.4             ;# the other gate contact: Metal1 area (M1.d)
    via 1 41.2 3.0 0.3; via 2 41.2 3.0 0.3
    r m2 40.66 9.84 40.86 12.15             ;# drain up to NDD
    via 2 40.76 12.0
    r m3 40.61 11.85 41.35 $ys              ;# CD's stack down to NDD
    r m3 26.75 2.85 [expr {$W - 26.75}] 3.15    ;# ENB bus, and down to the bottom edge
    via 2 39.5 3.0 0.3
    r m2 39.35 0 39.65 3.0

    # -- each stage, drawn on the left and mirrored on the right --
    foreach ::mir {0 1} {
        # mirror, 1:1: two sink units (MS, m=2) at the ends and the diode's two (MD, m=2) between them,
        # one orientation
        set xu {1.0 6.18 11.36 16.54}
        set names [expr {$::mir ? {MS2a MD2a MD2b MS2b} : {MS1a MD1a MD1b MS1b}}]
        foreach x $xu n $names {
            dev sg13_lv_nmos $n $x 1.2 4.68 w 4 l 4 nf 1 m 1 botc 0 viagate 0
            if {[string match MD* $n]} {
                r m1 $x 5.31 [expr {$x + 0.3}] 5.6                      ;# diode: drain to gate
            } else {
                r m2 [expr {$x + 0.05}] 5.35 [expr {$x + 0.25}] 6.3     ;# drain to the output bus
            }
        }
        r m1 0 5.52 21.22 5.80                  ;# gate bus: IDET
        r m2 1.05 6.0 27.96 6.3                 ;# drain bus: VS1 (VDET)

        # source degeneration (xschem/wur_det.sch RS, RD): one array of 14 rhigh segments of 10 um
        # (k = 0..13, segment k at x 1.7 + 0.98 k, heads at y 8.19 and 18.67) over the free area
        # left of the gate resistor, wired on Metal1 at alternate ends as two chains of 70 um:
        #   RS, k = 0..6: the sinks' common source NS (bottom of k = 0) to AVSS (top of k = 6);
        #   RD, k = 13..7: the diode's source ND (bottom of k = 13) to AVSS (top of k = 7);
        # the top join of k = 6 and 7 is their common AVSS end.
        dev rhigh [expr {$::mir ? "RSD2" : "RSD1"}] 1.7 8.0 13.24 w 0.5 l 10 nx 14 bar 0 guard 0 vias 0
        foreach k {0 2 4 6 8 10 12} {           ;# top joins (k, k + 1)
            set a [expr {1.72 + 0.98 * $k}]; r m1 $a 18.525 [expr {$a + 1.44}] 18.815
        }
        foreach k {1 3 5 7 9 11} {              ;# bottom joins (k, k + 1)
            set a [expr {1.72 + 0.98 * $k}]; r m1 $a 8.045 [expr {$a + 1.44}] 8.335
        }
        # NS: the two sinks' sources (Metal2 columns) up to a Metal4 bus at y 2.2, and over to RS
        foreach x {5.53 21.07} { stack 2 4 $x 2.2 }
        r m4 1.74 2.0 21.28 2.4
        r m4 1.8 2.0 2.1 8.4
        stack 1 4 1.95 8.19
        # ND: the diode units' sources joined on Metal3 at y 4.6, and up to RD's far end
        foreach x {10.71 15.89} { stack 2 3 $x 4.6 }
        r m3 10.5 4.39 16.1 4.81
        r m3 14.48 4.39 14.9 8.4
        stack 1 3 14.69 8.19
        # AVSS: from the rail on Metal2 under the first diode unit, then Metal3 up to the chains' joint
        via 1 8.32 0.45; r m2 8.17 0.3 8.47 1.9; via 2 8.32 1.75
        r m3 8.17 1.6 8.47 18.88
        stack 1 3 8.32 18.67

        # off switch MOFF: drain to the output bus, source to AVSS, gate to ENB
        dev sg13_lv_nmos [expr {$::mir ? "MOFF4" : "MOFF3"}] 27.2 1.6 0.81 w 0.3 l 0.13 nf 1 m 1 botc 0 viagate 0
        r m1 27.2 0.9 27.5 2.035
        r m2 27.25 1.3 27.45 2.075              ;# source's Metal2: area (M2.d)
        r m1 27.71 1.825 28.2 2.035             ;# drain's Metal1: area (M1.d)
        r m2 27.76 2.075 27.96 6.3
        r m1 27.475 2.22 27.735 3.25
        r m1 26.75 2.8 27.735 3.25
        via 1 27.0 3.0 0.3; via 2 27.0 3.0 0.3

        # follower M: gate from CC's stack and R's end, source to the output bus, drain to NDD
        dev sg13_lv_nmos [expr {$::mir ? "M2" : "M1"}] 21.0 9.0 1.18 w 8 l 0.5 nf 1 m 1 viagate 0
        r m2 21.05 6.0 21.25 9.4
        r m1 21.36 8.85 21.82 9.23              ;# lower gate contact: Metal1 area (M1.d)
        via 2 22.03 12.0
        r m3 21.88 11.85 [expr {$W - 21.88}] 12.15
        r m1 21.36 17.51 21.82 18.35
        via 1 21.59 18.1
        r m2 21.36 17.85 21.82 [expr {$ys + 0.21}]
        r m2 18.94 18.4 21.82 18.7
        r m2 18.94 17.9 19.24 18.7
        via 1 19.09 18.05                       ;# R's gate end

        # gate resistor R: 3 rhigh segments of 10 um in series (about 98 kOhm), joined by Metal1 at
        # alternate ends, the last one under the follower's gate contact.  rhigh, not rppd: five times
        # rppd's sheet resistance, so a fifth of the body and its capacitance for the same R (Amble-wake
        # design review R21).  Its far end (the first segment's lower head) reaches EN (VS1) along the
        # Metal1 line at y 7.57 where rppd's 19 segments lay.
        dev rhigh [expr {$::mir ? "R2" : "R1"}] 16.88 7.38 2.46 w 0.5 l 10 nx 3 bar 0 guard 0 vias 0
        for {set i 0} {$i < 2} {incr i} {
            set a [expr {16.90 + 0.98 * $i}]; set b [expr {$a + 1.44}]
            if {$i % 2 == 0} { r m1 $a 17.905 $b 18.195 } else { r m1 $a 7.425 $b 7.715 }
        }
        r m1 1.2 7.425 17.36 7.715

        # shunt cap CS's stack down to the output bus
        r m3 17.27 [expr {$ys - 0.31}] 20.4 $ys
        if {$::mir} {
            r m3 20.1 6.0 20.4 $ys
        } else {
            r m3 20.1 1.0 20.4 $ys
        }
        via 2 20.25 6.15
    }
    set ::mir 0

    # -- stage 1 only: R1's far end is EN; VS1 runs along the bottom to R2's far end --
    r m1 0 7.425 1.68 7.715
    r m3 20.1 1.0 [expr {$W - 1.3}] 1.3
    r m3 [expr {$W - 1.6}] 1.0 [expr {$W - 1.3}] 7.7
    via 1 [expr {$W - 1.45}] 7.57 0.3
    via 2 [expr {$W - 1.45}] 7.57 0.3
    # stage 2's output bus runs on to the right edge (VDET)
    r m2 [expr {$W - 1.05}] 6.0 $W 6.3

    # -- ports, in the schematic's order --
    pin AVDD  m2 42.9 0.1 1
    pin AVSS  m1 0.1 0.45 2
    pin RFIN  m4 41.2 0.1 3
    pin VDET  m2 [expr {$W - 0.1}] 6.15 4
    pin IDET1 m1 0.1 5.66 5
    pin IDET2 m1 [expr {$W - 0.1}] 5.66 6
    pin EN    m1 0.1 7.57 7
    pin ENB   m2 39.5 0.1 8
}

# ---- wur_amp -------------------------------------------------------------------------------------
# The capacitive-feedback amplifier (xschem/wur_amp.sch).  One array of 12 x 12 um cap_cmim units
# on a 14-um pitch covers the cell: 8 columns x 9 rows, an outer ring of 30 dummies (both plates on
# AVSS, so LVS drops them) round 6 x 7 active units, so that every active unit has a unit on each
# side.  The mirror axis x = 59 splits the active units into two halves of 3 x 7, 6 um apart:
#   left (VX top plates):  CIN, 20 units on VDET, and CFB, the half's centre unit (CIN's centroid),
#                          on VCTRL;
#   right (VP top plates): CP, 21 units on AVDD.
# Each half's top plates are one TopMetal1 mesh (a bridge to each neighbour), its bottom plates one
# Metal5 plate, with a moat round CFB's.  VX and VP come down in the 6-um spine, each through a
# TopVia1/Via4 island at the same height, mirror images, onto the input pair beneath.
# The devices lie under rows 1 to 3, on Metal1..Metal4, from the bottom:
#   AVSS rail (substrate tie); NMOS row: tail MNT (nf 4) on the axis, MN3C MN3 | MN4 MN4C (a
#   self-biased cascode mirror), MNI2;
#   input pair D A B B A D on the axis (A = MN1, B = MN2, D dummies on AVSS) between two ties;
#   MOFFO at the left end;
#   AVDD's n-well: the VX group MPR1, MPR2, MSW left and its mirror, the VP group MPR3, MPR4,
#   MSWP, right; the header MPHO at its left end, MPI2 at its right; its tie and the AVDD rail;
#   PRESETB (Metal3), then the buses VCTRL, D2, D1, N3 (Metal3) with AVDD lines between PRESETB
#   and VCTRL and between VCTRL and D2;
#   VDDO's n-well: the loads in one row D 2 4 1 3 | 3 1 4 2 D (each MPn two units of 2 x 8u/2u,
#   D dummies on VDDO); its tie and the VDDO rail.
# The PRESET inverter's halves sit at the right end, under CP's plate: PRESETB does not pass under
# VDET's plate, where its edge would kick VDET as the preset switch opens.
# MIM lower-left corner of column c and row r of the array (the spine adds 4 um right of column 3),
# and a unit's group: ring (dummy), vx or vp
proc ampmx {c} { expr {2.0 + 14.0 * $c + ($c >= 4 ? 4.0 : 0.0)} }
proc ampmy {r} { expr {2.0 + 14.0 * $r} }
proc ampgroup {c r} {
    if {$r == 0 || $r == 8 || $c == 0 || $c == 7} { return ring }
    expr {$c <= 3 ? "vx" : "vp"}
}
proc wur_amp {} {
    set ::W 118.0               ;# twice the axis: a mirrored x reads 118 - x
    set ::mir 0

    # ---- the cap array (118 x 128 um) ------------------------------------------------------------
    set nin 0; set np 0; set nd 0
    for {set r 0} {$r <= 8} {incr r} {
        for {set c 0} {$c <= 7} {incr c} {
            set x [expr {[ampmx $c] - 0.6}]; set y [expr {[ampmy $r] - 0.6}]
            if {$r == 0 || $r == 8 || $c == 0 || $c == 7} {
                set name CD[incr nd]
            } elseif {$c == 2 && $r == 4} {
                set name CFB
            } elseif {$c <= 3} {
                set name CIN[incr nin]
            } else {
                set name CP[incr np]
            }
            dev cap_cmim $name $x $y 13.2 w 12 l 12
        }
    }
    # TopMetal1 bridges, 2 um wide, between neighbours of one group (the top plates lie 0.2 um
    # inside each MIM)
    for {set r 0} {$r <= 8} {incr r} {
        for {set c 0} {$c <= 7} {incr c} {
            set g [ampgroup $c $r]
            set x [ampmx $c]; set y [ampmy $r]
            if {$c < 7 && [ampgroup [expr {$c + 1}] $r] eq $g && ($g ne "ring" || $r == 0 || $r == 8)} {
                r m6 [expr {$x + 11.0}] [expr {$y + 5.0}] [expr {[ampmx [expr {$c + 1}]] + 1.0}] [expr {$y + 7.0}]
            }
            if {$r < 8 && [ampgroup $c [expr {$r + 1}]] eq $g && ($g ne "ring" || $c == 0 || $c == 7)} {
                r m6 [expr {$x + 5.0}] [expr {$y + 11.0}] [expr {$x + 7.0}] [expr {[ampmy [expr {$r + 1}]] + 1.0}]
            }
        }
    }
    # Metal5 bottom plates: the ring's, VDET's (left) and AVDD's (right), 0.8 um apart
    r m5 1.4 1.4 116.6 14.6
    r m5 1.4 113.4 116.6 126.6
    r m5 1.4 1.4 14.6 126.6
    r m5 103.4 1.4 116.6 126.6
    r m5 15.4 15.4 56.6 112.6
    r m5 61.4 15.4 102.6 112.6
    # CFB's moat: its own plate (the unit's 13.2-um Metal5) stays, 0.8 um from its neighbours'
    box 28.6um 56.6um 43.4um 71.4um
    erase m5
    # CFB's plate to VCTRL: a Metal5 tab into the corner gap, Via4 0.9 um from the MIMs
    r m5 42.3 56.85 43.15 57.7
    via 4 43.0 57.0
    # the ring's top plates down to its bottom plate: TopMetal1 tab below dummy (2, 0), TopVia1
    r m6 35.18 0.0 36.82 3.0
    r m5 35.5 0.32 36.5 1.5
    r via5 35.69 0.32 36.31 0.94
    # the ring to AVSS: Via4 in the gap between dummies (0, 0) and (1, 0), Metal4 up to the rail
    via 4 15.0 8.0
    r m4 14.85 7.85 15.15 15.6
    stack 1 4 15.0 15.45
    # VDET: Via4 in the plate between columns 1 and 2 of row 5, Metal4 to the left edge
    via 4 29.0 77.7; via 4 29.0 78.3
    r m4 0 77.6 29.15 78.4
    # AVDD: Via4 in the plate between columns 5 and 6 of row 3, Metal4 down to the AVDD lines
    via 4 89.0 56.3

    # ---- VX and VP: TopMetal1 tab from the spine's neighbours (row 2), TopVia1 on a Metal5
    #      island 0.6 um from the plates, Via4 under it --
    foreach ::mir {0 1} {
        r m6 55.0 36.68 58.14 38.32
        r m5 57.2 37.19 57.82 37.81
        r via5 57.2 37.19 57.82 37.81
        via 4 57.51 37.5
    }
    set ::mir 0

    # ---- AVSS rail: Metal1 on a substrate tie ----
    r m1 0 15.0 93.0 15.9
    r psd 50.0 15.2 93.0 15.7
    r psc 50.1 15.3 92.9 15.6

    # ---- NMOS row ----
    set yn 16.5
    # tail MNT: 4 fingers of 8u/2u; stripes AVSS, TAIL, AVSS, TAIL, AVSS
    dev sg13_lv_nmos MNT 54.09 $yn 9.82 w 8 l 2 nf 4 m 1 topc 1 botc 0 viagate 0
    foreach i {0 2 4} {
        set x [expr {54.09 + 2.38 * $i}]
        r m1 $x 15.5 [expr {$x + 0.3}] 17.0
    }
    r m1 54.45 24.82 63.55 24.98                ;# gate link: NBIAS
    r m1 55.28 24.82 55.58 25.35
    via 1 55.43 25.2
    r m2 0 25.05 55.58 25.35                    ;# NBIAS to the left edge
    foreach i {1 3} {
        set x [expr {54.09 + 2.38 * $i + 0.15}]
        r m2 [expr {$x - 0.1}] 24.5 [expr {$x + 0.1}] 26.45
        via 1 $x 26.3
    }
    r m1 54.71 26.1 63.29 26.5                  ;# TAIL
    # output mirror, self-biased cascode: MN3C MN3 | MN4 MN4C (4u/1u, 4u/2u); MN3 and MN3C diodes
    dev sg13_lv_nmos MN3C 67.3 $yn 1.68 w 4 l 1 nf 1 m 1 topc 1 botc 0 viagate 0
    dev sg13_lv_nmos MN3  69.6 $yn 2.68 w 4 l 2 nf 1 m 1 topc 1 botc 0 viagate 0
    dev sg13_lv_nmos MN4  72.9 $yn 2.68 w 4 l 2 nf 1 m 1 topc 1 botc 0 viagate 0
    dev sg13_lv_nmos MN4C 76.2 $yn 1.68 w 4 l 1 nf 1 m 1 topc 1 botc 0 viagate 0
    r m1 68.68 16.75 69.9 17.2                  ;# S3
    r m1 75.28 16.75 76.5 17.2                  ;# S4
    r m1 71.98 15.5 72.28 17.0                  ;# sources to AVSS
    r m1 72.9 15.5 73.2 17.0
    r m1 69.96 20.82 75.22 20.98                ;# gate link: S3, onto MN3's drain
    r m1 69.6 20.5 70.0 20.98
    r m2 67.35 20.5 67.55 21.6                  ;# MN3C's drain (N3) up
    stack 2 4 67.45 21.45                       ;# N3 from the loads, on Metal4
    r m4 67.24 21.24 67.66 46.41
    # the cascodes' gates: N3, on Metal3
    foreach x {68.14 77.04} {
        r m1 [expr {$x - 0.15}] 20.82 [expr {$x + 0.15}] 22.3
        vias12 $x 22.15
    }
    r m3 67.24 22.0 77.25 22.3
    r m3 67.24 21.24 67.66 22.3
    # MN4C's drain (VCTRL) up to Metal4
    r m2 77.63 20.5 77.83 23.1
    stack 2 4 77.73 22.95
    r m4 77.52 22.74 77.94 44.01
    # MOFFO (off: VCTRL to AVSS) at the left end, below the wells, with a substrate tie
    dev sg13_lv_nmos MOFFO 28.0 34.0 0.81 w 0.3 l 0.13 nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    r psd 27.9 33.2 28.9 33.7
    r psc 28.0 33.3 28.8 33.6
    r m1 27.85 33.15 28.95 33.75
    r m1 28.02 15.5 28.28 34.41                 ;# source to AVSS
    r m1 28.53 34.25 29.2 34.41                 ;# drain: VCTRL, up on Metal3
    r m1 28.9 34.18 29.2 34.48
    vias12 29.05 34.33
    r m3 28.9 34.12 29.2 43.95
    r m1 28.275 34.62 28.535 35.3               ;# gate: ENB
    via 1 28.405 35.15
    r m2 0 35.0 28.555 35.3                     ;# ENB to the left edge
    # MNI2, the PRESET inverter's pull-down, at the right end (under CP, away from VDET's plate)
    dev sg13_lv_nmos MNI2 91.5 16.6 0.81 w 0.3 l 0.13 nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    r m1 92.03 15.5 92.29 17.01                 ;# source to AVSS
    r m1 90.19 16.85 91.78 17.01                ;# drain: PRESETB, up on Metal4
    stack 1 4 90.4 16.93
    r m4 90.19 16.72 90.61 42.71
    r m1 91.775 17.22 92.035 17.9               ;# gate: PRESET, up on Metal3
    vias12 91.905 17.75
    r m3 91.755 17.6 92.055 38.3

    # ---- input pair: D A B B A D, 8u/1u units, all gates contacted on top ----
    set yp 27.5
    foreach {n x} {MD1 52.41 MN1a 54.71 MN2a 57.01 MN2b 59.31 MN1b 61.61 MD2 63.91} {
        dev sg13_lv_nmos $n $x $yp 1.68 w 8 l 1 nf 1 m 1 topc 1 botc 0 viagate 0
    }
    # TAIL stripes (A's outer, B's inner) down to the TAIL bus
    foreach x {54.71 58.39 59.31 62.99} { r m1 $x 26.1 [expr {$x + 0.3}] 27.8 }
    # VP: the B gates joined on Metal1, a Metal2 riser on the axis, Metal3 to the VP group
    r m1 57.37 35.82 60.63 36.44
    via 1 59.0 36.25
    r m2 58.85 36.1 59.15 37.71
    via 2 59.0 37.5
    r m3 58.85 37.35 65.52 37.65
    stack 3 4 60.49 37.5
    # VX: each A gate up to Metal3, the VX bus, Via3 and Metal4 up to the island
    foreach x {55.55 62.45} {
        r m1 [expr {$x - 0.48}] 35.82 [expr {$x + 0.48}] 36.44
        vias12 $x 36.25
    }
    r m3 52.48 36.1 62.66 36.4
    r m3 52.48 36.1 52.78 37.05
    stack 3 4 57.51 36.25
    r m4 57.3 36.04 57.72 37.71
    # drains: D1 (A's inner stripes) and D2 (B's outer stripes) up on Metal2 to their buses
    foreach {x y} {56.24 45.6 61.76 45.6 57.16 45.0 60.84 45.0} {
        r m2 [expr {$x - 0.1}] 35.5 [expr {$x + 0.1}] [expr {$y + 0.15}]
        via 2 $x $y
    }
    # dummies and the ties beside them: gate, drain and source on AVSS
    foreach ::mir {0 1} {
        r m1 52.41 35.61 54.09 35.98
        r psd 51.41 27.75 51.91 35.61
        r psc 51.51 27.85 51.81 35.51
        r m1 51.36 27.75 52.71 35.61
        r m1 51.36 15.5 51.96 27.8
    }
    set ::mir 0

    # ---- two n-wells: AVDD's (the VX and VP groups, MPHO, MPI2) with its tie and AVDD rail along
    #      its top; VDDO's (the loads, behind the header MPHO) with its tie and rail along the top --
    r nwell 23.5 37.0 85.0 43.8
    r nsd 24.0 42.95 84.0 43.45
    r nsc 24.15 43.05 83.85 43.35
    r m1 0 42.9 84.05 43.5
    r nwell 26.8 46.1 92.2 57.2
    r nsd 27.1 55.8 91.9 56.8
    r nsc 27.25 55.95 91.75 56.65
    r m1 25.2 55.75 91.8 56.85

    # ---- VX group (left) and its mirror, the VP group: MPR1 S/VX D/VCTRL G/VCTRL, MPR2 D/VX
    #      G/VX S/VCTRL, MSW S/VX D/VCTRL G/PRESETB (VP group: VP, VREF, VREF ...) --
    foreach ::mir {0 1} {
        set n [expr {$::mir ? {MPR3 MPR4 MSWP} : {MPR1 MPR2 MSW}}]
        dev sg13_lv_pmos [lindex $n 0] 39.55 38.6 13.36 w 0.15 l 12 nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
        dev sg13_lv_pmos [lindex $n 1] 39.55 40.0 13.36 w 0.15 l 12 nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
        dev sg13_lv_pmos [lindex $n 2] 51.11 41.4 1.8 w 0.3 l 0.5 nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
        r m1 52.48 36.75 52.78 41.94            ;# VX column
        r m1 52.15 40.38 52.58 40.845           ;# MPR2's gate to its VX end
        r m1 39.5 38.98 40.31 39.445            ;# MPR1's gate to its VCTRL end
        r m1 39.5 38.98 39.8 40.54              ;# VCTRL column
        r m1 39.5 40.38 40.14 40.54
        via 1 39.65 39.7
        r m1 50.75 41.78 51.7 41.94             ;# MSW's VCTRL end
        via 1 50.9 41.86
        r m1 51.78 42.15 52.24 42.71            ;# MSW's gate: PRESETB, up to Metal3
        stack 1 3 52.01 42.5
    }
    set ::mir 0
    vias12 52.63 36.9                           ;# VX column onto the VX bus
    vias12 65.37 37.5                           ;# VP column onto the VP line
    r m2 39.5 39.55 39.8 43.95                  ;# VCTRL group end up to the VCTRL bus
    via 2 39.65 43.8
    r m2 50.75 41.7 51.05 43.95                 ;# MSW's VCTRL end up to the bus
    via 2 50.9 43.8
    r m2 78.2 39.55 78.5 42.01                  ;# VREF group end up to the VREF line
    r m2 66.95 41.71 118.0 42.01                ;# VREF line (MSWP's VREF end) to the right edge
    r m3 51.8 42.29 90.61 42.71                 ;# PRESETB, from the inverter at the right end
    via 3 90.4 42.5
    r m3 40.0 43.0 89.21 43.2                   ;# AVDD between PRESETB and the VCTRL bus
    via 3 89.0 43.1
    vias12 45.5 43.2; vias12 70.0 43.2          ;# ... on the AVDD rail
    r m4 88.79 42.9 89.21 56.51

    # ---- buses under the loads (Metal3): VCTRL, D2, D1, N3 ----
    r m3 0 43.65 77.94 43.95                    ;# VCTRL, from the left edge
    r m3 39.3 44.3 89.21 44.5                   ;# AVDD between VCTRL and D2
    via 3 89.0 44.4
    r m3 39.04 44.85 78.96 45.15
    r m3 50.36 45.45 67.64 45.75
    r m3 56.02 46.05 67.66 46.35
    stack 3 4 43.0 43.8                         ;# VCTRL to CFB's plate
    r m4 42.79 43.59 43.21 57.21
    stack 3 4 77.73 43.8                        ;# VCTRL to MN4C
    stack 3 4 67.45 46.2                        ;# N3 to the mirror

    # ---- loads: 10 units of 2 x 8u/2u (botc), drains in the middle, sources to the rail ----
    set yl 46.8
    set roles {AVDD D2 VCTRL D1 N3 N3 D1 VCTRL D2 AVDD}
    set names {MPD1 MP2a MP4a MP1a MP3a MP3b MP1b MP4b MP2b MPD2}
    set ybus {VCTRL 43.8 D2 45.0 D1 45.6 N3 46.2}
    for {set i 0} {$i < 10} {incr i} {
        set ld [expr {31.0 + 5.66 * $i}]
        dev sg13_lv_pmos [lindex $names $i] [expr {$ld - 0.31}] $yl 5.68 w 8 l 2 nf 2 m 1 topc 0 botc 1 viagate 0
        set role [lindex $roles $i]
        foreach s {0 2} { r m1 [expr {$ld + 2.38 * $s}] 55.0 [expr {$ld + 2.38 * $s + 0.3}] 55.8 }
        set xd [expr {$ld + 2.53}]
        if {$role eq "AVDD"} {
            r m1 [expr {$xd - 0.15}] 55.0 [expr {$xd + 0.15}] 55.8
            r m1 $ld 46.87 [expr {$ld + 0.36}] 47.3
            r m1 [expr {$ld + 0.36}] 46.87 [expr {$ld + 4.7}] 47.03
        } else {
            set yb [dict get $ybus $role]
            r m2 [expr {$xd - 0.1}] [expr {$yb - 0.15}] [expr {$xd + 0.1}] 47.3
            via 2 $xd $yb
        }
    }
    # gate links (bottom contacts): D2 over MP2/MP4, D1 over MP1/MP3; the diodes' drains onto them
    foreach {a b} {1 2 3 6 7 8} {
        r m1 [expr {31.0 + 5.66 * $a + 0.36}] 46.87 [expr {31.0 + 5.66 * $b + 4.7}] 47.03
    }
    foreach i {1 3 6 8} {
        set xd [expr {31.0 + 5.66 * $i + 2.53}]
        r m1 [expr {$xd - 0.15}] 46.55 [expr {$xd + 0.15}] 47.03
        r m2 [expr {$xd - 0.1}] 46.55 [expr {$xd + 0.1}] 47.3
        via 1 $xd 46.7
    }

    # ---- MPHO (header: AVDD to VDDO) at the left end and MPI2 at the right end of AVDD's well,
    #      both with bottom gate contacts --
    dev sg13_lv_pmos MPHO 24.2 37.6 1.8 w 4 l 0.5 nf 1 m 1 topc 0 botc 1 viagate 0
    r m1 24.51 41.9 24.81 43.0                  ;# source to AVDD
    r m2 25.44 41.9 25.64 56.45                 ;# drain: VDDO, up to the loads' rail
    via 1 25.54 56.3
    r m1 24.87 37.2 25.33 37.83                 ;# gate: ENB
    via 1 25.1 37.35
    r m2 24.95 35.0 25.25 37.5
    dev sg13_lv_pmos MPI2 80.0 38.6 1.8 w 0.3 l 0.5 nf 1 m 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
    r m1 80.33 39.04 80.59 43.0                 ;# source to AVDD
    r m1 81.21 39.04 81.47 42.71                ;# drain: PRESETB
    stack 1 3 81.34 42.5
    r m1 80.67 38.0 81.13 38.83                 ;# gate: PRESET
    via 1 80.9 38.15
    r m2 80.75 38.0 118.0 38.3                  ;# PRESET to the right edge
    via 2 91.905 38.15

    # ---- ports, in the schematic's order ----
    pin AVDD   m1 0.1 43.2 1
    pin AVSS   m1 0.1 15.45 2
    pin VDET   m4 0.1 78.0 3
    pin VCTRL  m3 0.1 43.8 4
    pin VREF   m2 117.9 41.86 5
    pin NBIAS  m2 0.1 25.2 6
    pin PRESET m2 117.9 38.15 7
    pin ENB    m2 0.1 35.15 8
}

# ---- write each cell -----------------------------------------------------------------------------------
if {[catch {
    foreach cell $cells {
        load $cell
        $cell
        select top cell
        drc check
        drc catchup
        puts "$cell: [drc list count total] errors in Magic's own rules (sign-off runs the kit's KLayout deck)"
        writeall force
        gds write magic/$cell.gds
    }
} err]} {
    puts stderr "core.tcl: $err"
    exit 1
}
quit -noprompt
