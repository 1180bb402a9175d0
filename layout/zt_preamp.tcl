# zt_preamp: the drawn core of zinc-trip (both RC-degenerated stages), drawn in Magic with the
# kit's own device generators, placed and wired by hand.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/zt_preamp.tcl            (writes build/gds/zt_preamp.gds; OUT=... overrides)
# Units are um. Layers: m1 device straps, m2 horizontal tracks, m3 vertical risers, m4 and the
# m3 bottom plates for the MIM capacitors. Stage 1 is centred on x = 0, stage 2 on x = 33;
# both pairs are centred on y = 0. Every ring, rail and pin is named below where it is drawn.
# Matching: the stage-1 pair is a two-row common centroid (ABBA / BAAB, 4 fingers a unit, dummies
# at the row ends), the stage-2 pair interdigitated (ABABABABAB, one finger a unit, dummies), each
# Rd pair and shunt pair side by side between dummies in one ring, each bridge mirror-symmetric,
# each bridge capacitor split into two antiparallel halves so that S_A and S_B carry one bottom
# plate each. A side of each pair is on the left, B on the right; O1P/O1N and O2P/O2N run as
# pairs on the same layers.

set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/gds/zt_preamp.gds"}]
drc off
cellname rename (UNNAMED) zt_preamp

proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# a generator cell whose own origin lands on (x, y); it is made at (1000, 1000), away from the
# others (Magic refuses a cell placed exactly on a copy of itself), then moved
proc dev {name gen x y args} {
    box 1000um 1000um 1000um 1000um
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx fy
    select cell $name
    move e [format %.3fum [expr {$x + $fx * 0.005 - 1000}]]
    move n [format %.3fum [expr {$y + $fy * 0.005 - 1000}]]
    select clear
}
proc pin {name layer x y {port 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$port} { port make $port }
}
# an m1 strip that rises or falls from y1 to y2 and lands on an m2 track with a via1
proc stub {x y1 y2 ytrack} {
    r m1 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]
    r via1 [expr {$x-0.15}] [expr {$ytrack-0.25}] [expr {$x+0.15}] [expr {$ytrack+0.25}]
}
proc via1on {x yt {h 0.16}} { r via1 [expr {$x-0.13}] [expr {$yt-$h}] [expr {$x+0.13}] [expr {$yt+$h}] }
proc trk {x1 x2 yt {h 0.3}} { r m2 $x1 [expr {$yt-$h}] $x2 [expr {$yt+$h}] }
proc via2at {x yt {h 0.3}} { r via2 [expr {$x-0.3}] [expr {$yt-$h}] [expr {$x+0.3}] [expr {$yt+$h}] }
# from a metal1 bar down to metal4 at x: via1 below yt, an m2 jog of `jog` um, via2, an m3 riser
# down to ybot, via3 there (the vias are staggered, not stacked)
proc drop {x yt jog ybot} {
    set x1 [expr {$x-0.4}]; set x2 [expr {$x+0.4}]; set y2 [expr {$yt-$jog}]
    r via1 $x1 [expr {$yt-0.8}] $x2 $yt
    r m2 $x1 $y2 $x2 $yt
    r via2 $x1 $y2 $x2 [expr {$y2+0.8}]
    r m3 $x1 $ybot $x2 [expr {$y2+0.8}]
    r via3 $x1 $ybot $x2 [expr {$ybot+0.6}]
}

# ---------------- rails and bias ----------------
r m2 -25 47.5 50 49.5               ;# VDD rail
r m2 -62 -31.5 103 -29.5            ;# VSS rail
r m2 -25 -17.8 39 -17.3             ;# VBN, both tails' gates
pin VDD m2 -24 48.5 1
pin VSS m2 -61 -30.5 2
pin VBN m2 -24 -17.55 5

# ================= stage 1 (x = 0) =================
# Pair M1A/M1B: nfet_01v8_lvt 6/0.3, units of 4 fingers (24 um), 4 units a device, two rows.
# Row 1 (y = 3.63) has its gate contacts on top, row 2 (y = -3.63) below; the rows share a ring.
set p1 0.59
foreach {row y gate} {1 3.63 top 2 -3.63 bot} {
    set tc [expr {$gate eq "top"}]
    set pattern [expr {$row == 1 ? {A B B A} : {B A A B}}]
    set s [expr {$row == 1 ? 1 : -1}]
    # tracks: drains and sources of both devices over the row (O1N, O1P, S1A, S1B)
    set yt(O1N) [expr {$row == 1 ? 5.55 : -4.25}]
    set yt(O1P) [expr {$row == 1 ? 4.25 : -5.55}]
    set yt(S1A) [expr {$s * 2.95}]
    set yt(S1B) [expr {$s * 1.65}]
    # gate tracks outside the row: GP outer on top, inner below, and GN the other way round,
    # 1.5 um apart so that GP and GN couple little (review FC-4: keep the gates light)
    set yg(A) [expr {$row == 1 ? 10.15 : -8.15}]
    set yg(B) [expr {$row == 1 ? 8.15 : -10.15}]
    set ystrip [expr {$row == 1 ? [list [expr {$y-3.095}] [expr {$y+2.785}]] : [list [expr {$y-2.785}] [expr {$y+3.095}]]}]
    set ypad [expr {$s * 3.005 + $y}]
    set ypad2 [expr {$s * 3.235 + $y}]
    set j 0
    foreach t $pattern {
        set x [expr {-5.25 + 3.5 * $j}]
        dev M1${t}_$row$j nfet_01v8_lvt $x $y w 6 l 0.3 nf 4 topc $tc botc [expr {1-$tc}] guard 1
        for {set k 0} {$k <= 4} {incr k} {
            set xs [expr {$x + ($k - 2) * $p1}]
            set net [expr {$k % 2 ? ($t eq "A" ? "O1N" : "O1P") : "S1$t"}]
            via1on $xs $yt($net)
        }
        r m1 [expr {$x-1.03}] [expr {min($ypad,$ypad2)}] [expr {$x+1.03}] [expr {max($ypad,$ypad2)}]
        stub $x $ypad [expr {$yg($t) + $s*0.25}] $yg($t)
        incr j
    }
    # dummies at both row ends (nf 2): drains, sources and gate tied to the ring (VSS)
    foreach xd {-8.16 8.16} {
        dev D1_$row$xd nfet_01v8_lvt $xd $y w 6 l 0.3 nf 2 topc $tc botc [expr {1-$tc}] guard 1
        set xo [expr {$xd < 0 ? -9.55 : 9.55}]
        r m1 [expr {min($xo, $xd+0.705*($xd<0?1:-1))}] [expr {min([lindex $ystrip 0],$ypad2)}] \
             [expr {max($xo, $xd+0.705*($xd<0?1:-1))}] [expr {max([lindex $ystrip 1],$ypad2)}]
    }
    trk -10.8 6.6 $yt(S1A)
    trk -6.6 10.8 $yt(S1B)
    trk -6.6 [expr {$row == 1 ? 12.0 : 42.0}] $yt(O1N)
    trk -6.6 [expr {$row == 1 ? 42.0 : 13.2}] $yt(O1P)
    trk -13.2 5.5 $yg(A) 0.25
    trk -12.0 5.5 $yg(B) 0.25
    via2at -10.5 $yt(S1A)
    via2at 10.5 $yt(S1B)
    via2at 11.7 $yt(O1N)
    via2at 12.9 $yt(O1P)
    via2at -12.9 $yg(A) 0.25
    via2at -11.7 $yg(B) 0.25
}
# ring ties of the pair rows: mcon along the outer ring bars under the VSS spines
r mcon -9.405 -7.0 -9.235 7.0
r mcon 9.235 -7.0 9.405 7.0
# VSS spines of stage 1 (m1), from the VSS rail up to Rd1's ring
r m1 -9.55 -31.2 -9.09 21.5
r m1 9.09 -31.2 9.55 21.5
r via1 -9.55 -31.2 -9.09 -29.8
r via1 9.09 -31.2 9.55 -29.8

# Risers of stage 1 (m3): S1A, GN, GP on the left; S1B, O1N, O1P on the right
r m3 -10.8 -20.8 -10.2 3.25         ;# S1A: tail, bridge, pair
r m3 -12.0 -10.4 -11.4 13.1         ;# GN
r m3 -13.2 -8.4 -12.6 14.4          ;# GP
r m3 10.2 -34.0 10.8 1.95           ;# S1B
r m3 11.4 -4.55 12.0 20.7           ;# O1N
r m3 12.6 -5.85 13.2 21.8           ;# O1P
pin GP m3 -12.9 11.0 3
pin GN m3 -11.7 11.0 4
pin O1N m3 11.7 16.0
pin O1P m3 12.9 16.0
pin S1A m3 -10.5 -5.0
pin S1B m3 10.5 -5.0

# Rd1A/Rd1B: res_high_po 2.85 x 12, one ring, dummies at both ends (shorted, on VDD)
dev RD1 res_high_po_2p85 0 19.5 l 12 nx 4 guard 1
r m1 -6.4 26.0 6.4 27.0                           ;# top ends: VDD
r via1 -0.4 26.1 0.4 26.9
r m2 -0.4 26.1 0.4 49.5
foreach xd {-4.995 4.995} { r m1 [expr {$xd-0.5}] 11.48 [expr {$xd+0.5}] 27.52 }
r via1 -2.0 12.7 -1.33 13.2                       ;# Rd1A bottom: O1N
r m2 -2.0 12.7 12.0 13.2
via2at 11.7 12.95 0.25
r via1 1.33 11.8 2.0 12.3                         ;# Rd1B bottom: O1P
r m2 1.33 11.8 13.2 12.3
via2at 12.9 12.05 0.25
r mcon -7.07 17.6 -6.9 21.4
r m1 -9.55 17.5 -6.84 21.5
r mcon 6.9 17.6 7.07 21.4
r m1 6.84 17.5 9.55 21.5

# Gate shunts Rsh1A (GP) / Rsh1B (GN): res_high_po 0.69 x 8 to the mid node M1, dummies; the
# tops rise on metal2 to the GP and GN tracks
dev RSH1 res_high_po_0p69 -19.5 0 l 8 nx 4 guard 1
r via1 -20.38 5.4 -19.79 5.9                      ;# Rsh1A top: GP
r m2 -20.38 5.4 -19.79 14.4
r m2 -20.38 13.9 -12.6 14.4
via2at -12.9 14.15 0.25
r via1 -19.21 4.1 -18.62 4.6                      ;# Rsh1B top: GN
r m2 -19.21 4.1 -18.62 13.1
r m2 -19.21 12.6 -11.4 13.1
via2at -11.7 12.85 0.25
r m1 -21.5 -5.7 -17.45 -4.5                       ;# bottom ends: M1
foreach xd {-21.255 -17.745} { r m1 [expr {$xd-0.25}] -6.05 [expr {$xd+0.25}] 6.05 }
r mcon -22.25 -1.5 -22.08 3.4
r m1 -22.5 -31.2 -21.85 3.5                       ;# RSH1's VSS spine
r via1 -22.5 -31.2 -21.85 -29.8
# CM1: mid-node bypass, 22 x 22, left of the shunts; M1 reaches its top plate from below
dev CM1 cap_mim_m3_1 -36 0 w 22 l 22
r via1 -20.0 -5.4 -19.0 -4.8                      ;# M1 down on metal2 to CM1
r m2 -20.0 -14.0 -19.0 -4.8
r m2 -40.0 -14.0 -19.0 -13.4
r via2 -40.0 -14.0 -39.4 -13.4
r m3 -40.0 -15.0 -38.4 -13.4
r via3 -39.0 -15.0 -38.4 -14.4
r m4 -39.0 -15.0 -38.4 -10.3
r m3 -46.0 -31.3 -45.0 -11.0                      ;# CM1 bottom plate to VSS
r via2 -46.0 -31.3 -45.0 -29.7

# Bridge Rs1A/Rs1B: res_high_po 5.73 x 0.5; A left (S1A), B right (S1B), centre tap SC1
dev RS1 res_high_po_5p73 0 -13.4 l 0.51 nx 2 guard 1
r via1 -4.0 -12.4 -2.2 -11.9
r m2 -10.8 -12.4 -2.2 -11.9
via2at -10.5 -12.15 0.25
r via1 2.2 -12.4 4.0 -11.9
r m2 2.2 -12.4 10.8 -11.9
via2at 10.5 -12.15 0.25
r m1 -1.0 -15.2 1.0 -14.1                         ;# SC1: both bottom ends
drop 0.0 -14.6 2.0 -31.9
r m4 -46.4 -31.9 0.4 -31.3                        ;# SC1 to CC1
foreach sx {-1 1} {
    r mcon [expr {$sx*6.45}] -14.4 [expr {$sx*6.62}] -12.4
    r m1 [expr {min($sx*6.39,$sx*9.55)}] -14.5 [expr {max($sx*6.39,$sx*9.55)}] -12.3
}

# Tails MT1A/MT1B: nfet_01v8 7.5/0.5 x 20 fingers in one diffusion, drains alternating
# A B A B (each drain shared by two fingers: 10 fingers, 75 um a side), sources on TAIL
dev MT1 nfet_01v8 0 -22.5 w 7.5 l 0.5 nf 20 topc 1 botc 0 guard 1
r m1 -7.735 -18.745 7.735 -18.515                 ;# gates: VBN
stub -4.0 -18.745 -17.3 -17.55
stub 4.0 -18.745 -17.3 -17.55
for {set k 0} {$k <= 20} {incr k} {
    set xs [expr {($k - 10) * 0.79}]
    if {$k % 2 == 0} { via1on $xs -24.5 } elseif {$k % 4 == 1} { via1on $xs -20.5 } else { via1on $xs -22.5 }
}
trk -10.8 5.9 -20.5
trk -5.9 10.8 -22.5
via2at -10.5 -20.5
via2at 10.5 -22.5
foreach sx {-1 1} {
    r mcon [expr {$sx*8.385}] -24.4 [expr {$sx*8.555}] -20.6
    r m1 [expr {min($sx*8.325,$sx*9.55)}] -24.5 [expr {max($sx*8.325,$sx*9.55)}] -20.5
}

# TAIL: the tails' sources of both stages on one m2 track over their lower halves, a port of
# its own so that a channel can switch its tails off at their sources (the bodies stay on VSS)
trk -8.2 38.4 -24.5
pin TAIL m2 15.0 -24.5 8

# CS1: 3.2 pF bridge capacitor as two antiparallel halves of 28.3 x 28.3 stacked below the
# stage. CS1A (top S1A, bottom S1B) above CS1B (top S1B, bottom S1A). S1A runs down the left of
# the column, S1B down the right.
dev CS1A cap_mim_m3_1 0 -50.2 w 28.3 l 28.3
dev CS1B cap_mim_m3_1 0 -80.4 w 28.3 l 28.3
r m3 -10.8 -33.4 -10.2 -20.8                      ;# S1A riser continues
r via3 -10.8 -34.0 -10.2 -33.4
r m3 -10.8 -34.0 -10.2 -33.4
r m4 -10.8 -36.6 -10.2 -33.4                      ;#   onto CS1A's top plate
r m3 -17.0 -33.4 -10.2 -32.8
r m3 -17.0 -82.2 -16.4 -32.8
r m3 -17.0 -82.2 -14.9 -78.2                      ;#   onto CS1B's bottom plate
r m3 16.2 -34.0 16.8 -32.8                        ;# S1B riser to the right of the column
r m3 10.2 -33.4 16.8 -32.8
r m3 16.2 -96.6 16.8 -34.0
r m3 14.9 -52.0 16.8 -48.0                        ;#   onto CS1A's bottom plate
r via3 16.2 -96.6 16.8 -96.0
r m4 10.0 -96.6 16.8 -96.0
r m4 10.0 -96.6 10.6 -93.5                        ;#   onto CS1B's top plate from below
# CC1: centre-tap bypass, 4.1 pF as three 26 x 26 units in a column; tops joined on m4, bottoms
# (VSS) joined on m3
foreach {i y} {1 -49.4 2 -76.7 3 -104.0} { dev CC1_$i cap_mim_m3_1 -46 $y w 26 l 26 }
r m4 -46.4 -92.0 -45.6 -31.3
r m3 -59.93 -63.5 -32.07 -62.6
r m3 -59.93 -90.8 -32.07 -89.9
r m3 -58.0 -36.5 -57.0 -29.7
r via2 -58.0 -31.3 -57.0 -29.7

# ================= stage 2 (x = 33) =================
# Pair M2A/M2B: nfet_01v8_lvt 6/0.3, one finger a unit, A B A B A B A B A B between dummies.
# A units take their gates (O1P) from the track above, B units (O1N) from the track below.
set X2 33.0
for {set j 0} {$j < 10} {incr j} {
    set x [expr {$X2 - 7.785 + 1.73 * $j}]
    set t [expr {$j % 2 ? "B" : "A"}]
    set tc [expr {$t eq "A"}]
    dev M2${t}_$j nfet_01v8_lvt $x 0 w 6 l 0.3 nf 1 topc $tc botc [expr {1-$tc}] guard 1
    via1on [expr {$x-0.295}] [expr {$t eq "A" ? -0.7 : -2.1}] 0.25
    via1on [expr {$x+0.295}] [expr {$t eq "A" ? 2.1 : 0.7}] 0.25
    if {$tc} { stub $x 3.005 4.55 4.25 } else { stub $x -3.005 -4.55 -4.25 }
}
foreach xd [list [expr {$X2-9.515}] [expr {$X2+9.515}]] {
    dev D2_$xd nfet_01v8_lvt $xd 0 w 6 l 0.3 nf 1 topc 1 botc 0 guard 1
    set xo [expr {$xd < $X2 ? 22.39 : 43.61}]
    r m1 [expr {min($xo,$xd-0.41)}] -3.095 [expr {max($xo,$xd+0.41)}] 3.235
}
r mcon 22.535 -3.0 22.705 3.0
r mcon 43.295 -3.0 43.465 3.0
trk 24.8 45.5 2.1 0.25          ;# O2N
trk 24.8 46.7 0.7 0.25          ;# O2P
trk 21.7 41.2 -0.7 0.25         ;# S2A
trk 24.8 44.3 -2.1 0.25         ;# S2B
via2at 45.2 2.1 0.25
via2at 46.4 0.7 0.25
via2at 22.0 -0.7 0.25
via2at 44.0 -2.1 0.25
r m1 22.39 -31.2 22.85 25.2                     ;# VSS spines of stage 2
r m1 43.15 -31.2 43.61 25.2
r via1 22.39 -31.2 22.85 -29.8
r via1 43.15 -31.2 43.61 -29.8
r m3 21.7 -34.0 22.3 -0.45                      ;# S2A
r m3 43.7 -34.0 44.3 -1.85                      ;# S2B
r m3 44.9 1.85 45.5 7.9                         ;# O2N
r m3 46.1 0.45 46.7 7.0                         ;# O2P
pin O2N m3 45.2 5.0 7
pin O2P m3 46.4 4.0 6
pin S2A m3 22.0 -8.0
pin S2B m3 44.0 -8.0

# Rd2A/Rd2B: res_high_po 2.85 x 30 between dummies
dev RD2 res_high_po_2p85 $X2 23.2 l 30 nx 4 guard 1
r m1 26.6 38.7 39.4 39.7
r via1 32.6 38.8 33.4 39.6
r m2 32.6 38.8 33.4 49.5
foreach xd {28.005 37.995} { r m1 [expr {$xd-0.5}] 6.18 [expr {$xd+0.5}] 40.22 }
r via1 30.67 7.4 32.0 7.9                       ;# Rd2A bottom: O2N
r m2 30.67 7.4 45.5 7.9
via2at 45.2 7.65 0.25
r via1 34.0 6.5 35.33 7.0                       ;# Rd2B bottom: O2P
r m2 34.0 6.5 46.7 7.0
via2at 46.4 6.75 0.25
r mcon 25.93 21.3 26.1 25.1
r m1 22.39 21.2 26.16 25.2
r mcon 39.9 21.3 40.07 25.1
r m1 39.84 21.2 43.61 25.2

# Gate shunts Rsh2A (O1P) / Rsh2B (O1N): res_high_po 0.69 x 40 between the stages, mid node M2
dev RSH2 res_high_po_0p69 16.9 0 l 40 nx 4 guard 1
r via1 16.02 21.3 16.61 21.8
r m2 12.6 21.3 16.61 21.8
via2at 12.9 21.55 0.25
r via1 17.19 20.2 17.78 20.7
r m2 11.4 20.2 17.78 20.7
via2at 11.7 20.45 0.25
r m1 14.85 -21.7 18.95 -20.3                     ;# bottom ends: M2
foreach xd {15.145 18.655} { r m1 [expr {$xd-0.25}] -22.05 [expr {$xd+0.25}] 22.05 }
r mcon 19.48 -9.9 19.65 -6.1
r m1 19.42 -10.0 22.85 -6.0
drop 18.5 -20.8 2.4 -32.9
r m4 18.1 -32.9 64.8 -32.3                     ;# M2 to CM2

# Bridge Rs2A/Rs2B: res_high_po 5.73 x 1, centre tap SC2
dev RS2 res_high_po_5p73 $X2 -13.4 l 1 nx 2 guard 1
r via1 29.0 -12.2 30.8 -11.7
r m2 21.7 -12.2 30.8 -11.7
via2at 22.0 -11.95 0.25
r via1 35.2 -12.2 37.0 -11.7
r m2 35.2 -12.2 44.3 -11.7
via2at 44.0 -11.95 0.25
r m1 32.0 -15.6 34.0 -14.2
drop 33.0 -14.6 2.0 -31.9
r m4 32.6 -31.9 90.8 -31.3                     ;# SC2 to CC2
r mcon 26.38 -14.4 26.55 -12.4
r m1 22.39 -14.5 26.61 -12.3
r mcon 39.45 -14.4 39.62 -12.4
r m1 39.39 -14.5 43.61 -12.3

# Tails MT2A/MT2B: nfet_01v8 6.25/0.5 x 12 fingers in one diffusion, drains A B A B A B
dev MT2 nfet_01v8 $X2 -22.5 w 6.25 l 0.5 nf 12 topc 1 botc 0 guard 1
r m1 28.425 -19.37 37.575 -19.14
stub 30.0 -19.37 -17.3 -17.55
stub 36.0 -19.37 -17.3 -17.55
for {set k 0} {$k <= 12} {incr k} {
    set xs [expr {$X2 + ($k - 6) * 0.79}]
    if {$k % 2 == 0} { via1on $xs -24.5 } elseif {$k % 4 == 1} { via1on $xs -20.9 } else { via1on $xs -22.9 }
}
trk 21.7 35.6 -20.9
trk 30.4 44.3 -22.9
via2at 22.0 -20.9
via2at 44.0 -22.9
r mcon 27.605 -24.4 27.775 -20.6
r m1 22.39 -24.5 27.835 -20.5
r mcon 38.225 -24.4 38.395 -20.6
r m1 38.165 -24.5 43.61 -20.5

# CS2: 0.82 pF bridge capacitor as two antiparallel halves of 14.15 x 14.15 side by side
dev CS2A cap_mim_m3_1 26.0 -43.6 w 14.15 l 14.15
dev CS2B cap_mim_m3_1 43.3 -43.6 w 14.15 l 14.15
r via3 21.7 -34.0 22.3 -33.4
r m4 21.7 -37.0 22.3 -33.4                     ;# S2A onto CS2A's top plate
r m3 21.7 -33.4 38.3 -32.8
r m3 37.7 -36.6 38.3 -32.8                     ;# S2A onto CS2B's bottom plate
r via3 43.7 -34.0 44.3 -33.4
r m4 43.7 -37.0 44.3 -33.4                     ;# S2B onto CS2B's top plate
r m4 33.505 -34.0 44.3 -33.4
r m4 33.505 -36.6 33.985 -33.4                 ;# S2B onto CS2A's bottom plate (its m4 strip)
# CM2 and CC2: mid-node bypass and centre-tap bypass, 22 x 22 each, right of CS2
dev CM2 cap_mim_m3_1 64.5 -47.4 w 22 l 22
dev CC2 cap_mim_m3_1 90.5 -47.4 w 22 l 22
r m4 64.2 -37.0 64.8 -32.3
r m4 90.2 -37.0 90.8 -31.3
foreach x {54.5 80.5} {
    r m3 $x -36.4 [expr {$x+1.0}] -29.7
    r via2 $x -31.3 [expr {$x+1.0}] -29.7
}

select top cell
file mkdir [file dirname $out]
gds write $out
puts "zt_preamp: wrote $out"
quit -noprompt
