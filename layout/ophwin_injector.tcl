# ophwin_injector layout
# Run from the work tree: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ophwin_injector.tcl

source layout/common.tcl

# helpers, all coordinates in um
proc hw {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}
proc v1 {x y} { cbox $x $y 0.26; sky130::via1_draw }
proc v2 {x y} { cbox $x $y 0.28; sky130::via2_draw }
proc v3 {x y} { cbox $x $y 0.32; sky130::via3_draw; rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
proc v12 {x y} { v1 $x $y; v2 $x $y; rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }


# tap ring contacts and metal1 on the sides named (l r b t); x1..y2 are the centrelines
proc ring_metal {x1 y1 x2 y2 {sides {l r b t}}} {
    if {"l" in $sides} { bx [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]; paint mcon
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}] }
    if {"r" in $sides} { bx [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]; paint mcon
        rect m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}] }
    if {"b" in $sides} { bx [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]; paint mcon
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}] }
    if {"t" in $sides} { bx [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]; paint mcon
        rect m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}] }
}

# straight p-tap strip on metal1, horizontal (h) or vertical (v), c is its centreline
proc ptap {a b c {dir h} {cut 0.3}} {
    foreach {layer inset half} [list psd 0 0.085 li 0 0.085 psc $cut 0.085 mcon $cut 0.085 m1 0 0.115] {
        if {$dir eq "h"} {
            rect $layer [expr {$a + $inset}] [expr {$c - $half}] [expr {$b - $inset}] [expr {$c + $half}]
        } else {
            rect $layer [expr {$c - $half}] [expr {$a + $inset}] [expr {$c + $half}] [expr {$b - $inset}]
        }
    }
}


set top ophwin_injector
start_cell $top

# outline: p-tap guard ring on VSSA around the block
set W 82.0
set H 86.0

# ---------------------------------------------------------------- ladder
# 15 units of w 2.85, l 9.3 between two shorted dummies. Finger i sits at c(i); tap k
# joins fingers k and k+1, at the top for odd k and at the bottom for even k, so tap 0
# (VSSA) joins the first dummy to R1 at the bottom.
set XL 44.0
set YL 54.5
device xr sky130_fd_pr__res_high_po_2p85 $XL $YL w 2.85 l 9.3 nx 17 guard 0
proc c {i} { return [expr {$::XL + 3.33 * ($i - 8)}] }
proc tapx {k} { return [expr {[c $k] + 1.665}] }
set ypad_top [expr {$YL + 5.65}]
set ypad_bot [expr {$YL - 5.65}]
for {set k 0} {$k <= 14} {incr k} {
    set y [expr {$k % 2 ? $ypad_top : $ypad_bot}]
    rect m1 [c $k] [expr {$y - 0.65}] [c [expr {$k + 1}]] [expr {$y + 0.65}]
    v1 [tapx $k] $y
}

# ladder top (VCAL) on R15's top pad, brought to the tap-15 track
v1 [expr {[c 15] + 0.9}] $ypad_top
hw m2 $ypad_top [expr {[c 15] + 0.9}] [tapx 15]

# dummies: both pads on one metal1 bar, down to the tap strip below the ladder
set ystrip_ladder [expr {$YL - 8.1}]
rect m1 [expr {[c 0] - 1.375}] $ystrip_ladder [expr {[c 0] - 1.0}] [expr {$YL + 6.67}]
rect m1 [expr {[c 16] + 1.0}] $ystrip_ladder [expr {[c 16] + 1.375}] [expr {$YL + 6.67}]

# ---------------------------------------------------------------- tap tree
# Row r selects with CODE r. Every switch has its input on the left column (via at the
# top) and its output on the right column (via at the bottom). Left-hand switches of a
# pair take the gate line above the row (CODEB), right-hand ones the line below (CODE).
# Both switches of a pair are the same cell in the same orientation.
set Y0 44.0
set rowpitch 4.0
for {set r 0} {$r <= 3} {incr r} { set Y($r) [expr {$Y0 - $rowpitch * $r}] }
set Y(4) [expr {$Y0 - $rowpitch * 4}]
for {set k 0} {$k < 16} {incr k} { set X(0,$k) [expr {[tapx $k] + 0.22}] }
foreach {r n} {1 8 2 4 3 2} {
    set p [expr {$r - 1}]
    for {set j 0} {$j < $n} {incr j} {
        set X($r,$j) [expr {($X($p,[expr {2 * $j}]) + $X($p,[expr {2 * $j + 1}])) / 2.0}]
    }
}
set xline 9.5

foreach {r n} {0 16 1 8 2 4 3 2} {
    set y $Y($r)
    set xlast $X($r,[expr {$n - 1}])
    hw m1 [expr {$y + 1.3}] $xline [expr {$xlast + 0.15}] 0.23
    hw m1 [expr {$y - 1.3}] $xline [expr {$xlast + 0.15}] 0.23
    for {set j 0} {$j < $n} {incr j} {
        set x $X($r,$j)
        device xmtree${r}_$j sky130_fd_pr__nfet_01v8 $x $y w 1 l 0.15 nf 1 guard 0 topc 1 botc 1
        v1 [expr {$x - 0.22}] [expr {$y + 0.37}]
        v1 [expr {$x + 0.22}] [expr {$y - 0.37}]
        # the unused gate contact is grown to the metal1 minimum area
        if {$j % 2 == 0} {
            rect m1 [expr {$x - 0.145}] [expr {$y + 0.66}] [expr {$x + 0.145}] [expr {$y + 1.3}]
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.98}] [expr {$x + 0.145}] [expr {$y - 0.66}]
        } else {
            rect m1 [expr {$x - 0.145}] [expr {$y - 1.3}] [expr {$x + 0.145}] [expr {$y - 0.66}]
            rect m1 [expr {$x - 0.145}] [expr {$y + 0.66}] [expr {$x + 0.145}] [expr {$y + 0.98}]
        }
        # input from above: the ladder for row 0, the previous row's output bus otherwise
        if {$r == 0} {
            set ytop [expr {$j % 2 ? $ypad_top : $ypad_bot}]
        } else {
            set ytop [expr {$Y([expr {$r - 1}]) - 2.0}]
        }
        vw m2 [expr {$x - 0.22}] [expr {$y + 0.37}] $ytop 0.2
        vw m2 [expr {$x + 0.22}] [expr {$y - 0.37}] [expr {$y - 2.0}] 0.2
    }
    # output bus of each pair
    for {set j 0} {$j < $n} {incr j 2} {
        hw m2 [expr {$y - 2.0}] [expr {$X($r,$j) + 0.22}] [expr {$X($r,[expr {$j + 1}]) + 0.22}]
    }
}

# ---------------------------------------------------------------- plate switch and dummy
# XMSWITCH takes TAP from the last bus; XMDUMMY beside it, same orientation, with both
# columns on the plate.
set xs [expr {($X(3,0) + $X(3,1)) / 2.0 + 0.295}]
set xd [expr {$xs + 1.2}]
set y $Y(4)
device xmswitch sky130_fd_pr__nfet_01v8 $xs $y w 0.42 l 0.3 nf 1 guard 0 topc 1 botc 1
device xmdummy sky130_fd_pr__nfet_01v8 $xd $y w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 1
v1 [expr {$xs - 0.295}] $y
vw m2 [expr {$xs - 0.295}] $y [expr {$Y(3) - 2.0}] 0.2
rect m1 [expr {$xs - 0.145}] [expr {$y - 1.3}] [expr {$xs + 0.145}] [expr {$y - 0.37}]
rect m1 [expr {$xd - 0.145}] [expr {$y + 0.37}] [expr {$xd + 0.145}] [expr {$y + 1.3}]
rect m1 [expr {$xs - 0.145}] [expr {$y + 0.37}] [expr {$xs + 0.145}] [expr {$y + 0.72}]
rect m1 [expr {$xd - 0.145}] [expr {$y - 0.72}] [expr {$xd + 0.145}] [expr {$y - 0.37}]
hw m1 [expr {$y - 1.3}] $xline [expr {$xs + 0.15}] 0.23
hw m1 [expr {$y + 1.3}] $xline [expr {$xd + 0.15}] 0.23
set xplate 46.5
rect m1 [expr {$xs + 0.2}] [expr {$y - 0.1}] [expr {$xplate + 0.18}] [expr {$y + 0.1}]
v1 $xplate $y

# ---------------------------------------------------------------- inverters
# One inverter a row at the tree's left: pMOS in an n-well ring (metal on three sides,
# so that the gate and drain bars cross its right side on metal1), nMOS beside it.
# Row 4 is the strobe inverter.
set xp 3.2
set xn 5.8
set xvss 7.2
set xwl 2.0
set xwr 4.4
set ywb [expr {$Y(4) - 1.6}]
set ywt [expr {$Y(0) + 1.5}]
bx $xwl $ywb $xwr $ywt
sky130::nwell_draw
ring_metal $xwl $ywb $xwr $ywt {l b t}
for {set r 0} {$r <= 4} {incr r} {
    set y $Y($r)
    device xmp$r sky130_fd_pr__pfet_01v8 $xp [expr {$y - 0.18}] w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
    device xmn$r sky130_fd_pr__nfet_01v8 $xn [expr {$y - 0.405}] w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    # gates, drains, sources
    rect m1 [expr {$xp - 0.145}] [expr {$y - 0.85}] [expr {$xn + 0.145}] [expr {$y - 0.625}]
    rect m1 [expr {$xp + 0.105}] [expr {$y - 0.3}] [expr {$xn - 0.105}] [expr {$y - 0.1}]
    rect m1 $xwl [expr {$y - 0.1}] [expr {$xp - 0.105}] [expr {$y + 0.2}]
    rect m1 [expr {$xn + 0.105}] [expr {$y - 0.4}] $xvss [expr {$y - 0.1}]
    # inverted output up to the line above the row, input down to the line below
    v1 4.9 [expr {$y - 0.2}]
    vw m2 4.9 [expr {$y - 0.2}] [expr {$y + 1.3}]
    hw m2 [expr {$y + 1.3}] 4.9 $xline
    v1 $xline [expr {$y + 1.3}]
    v1 5.0 [expr {$y - 0.735}]
    vw m2 5.0 [expr {$y - 0.735}] [expr {$y - 1.3}]
    hw m2 [expr {$y - 1.3}] 5.0 $xline
    v1 $xline [expr {$y - 1.3}]
}

# ---------------------------------------------------------------- substrate taps
# below the ladder, below the tree and beside the inverters' nMOS (latch-up rule LU.2)
ptap [expr {$xvss - 0.085}] $W $ystrip_ladder h
set ystrip_tree 25.0
ptap 0.0 60.0 $ystrip_tree h
ptap [expr {$ystrip_tree - 0.085}] [expr {$ystrip_ladder + 0.085}] $xvss v 0.7

# ---------------------------------------------------------------- pMOS
# One n-well ring on VDDA. Rows from the ladder up: XMLADDER, XMBIAS (the mirror, same
# orientation, one above the other), the IB stack with XMRET2D, the RETURN2 stack.
set xP 55.0
set xPl 30.3
set xPr 79.7
set yPb 63.5
set yPt 84.5
bx $xPl $yPb $xPr $yPt
sky130::nwell_draw
ring_metal $xPl $yPb $xPr $yPt

set y1 66.9
set y2 72.4
set y3 77.9
set y4 82.3
set xIB 32.0

# big pair: gate bars to the IB spine, sources on a bar below, drains on metal2
foreach {inst y net} [list xmladder $y1 VCAL xmbias $y2 IB] {
    device $inst sky130_fd_pr__pfet_01v8 $xP $y w 4 l 4 nf 10 guard 0 topc 1 botc 0
    rect m1 [expr {$xIB - 0.15}] [expr {$y + 2.025}] [expr {$xP + 21.3}] [expr {$y + 2.255}]
    v1 $xIB [expr {$y + 2.14}]
    hw m1 [expr {$y - 2.6}] $xPl $xPr
    for {set i 0} {$i <= 10} {incr i} {
        set x [expr {$xP - 21.45 + 4.29 * $i}]
        if {$i % 2 == 0} {
            vw m1 $x [expr {$y - 1.0}] [expr {$y - 2.6}] 0.23
        } else {
            v1 $x [expr {$y - 0.18}]
        }
    }
    set xstart [expr {$net eq "IB" ? $xIB : $xP - 17.16}]
    hw m2 [expr {$y - 0.18}] $xstart [expr {$xP + 17.16}]
}
vw m2 $xIB [expr {$y1 + 2.14}] [expr {$y3 + 2.14}]
# VCAL from XMLADDER's drains down to the ladder top
vw m2 [expr {[c 15] + 0.9}] $ypad_top [expr {$y1 - 0.18}]

# IB stack, drawn from RETURN1 on the left to VDDA on the right
for {set i 0} {$i < 5} {incr i} {
    set x [expr {33.7 + 4.9 * $i}]
    device xmret1_[expr {4 - $i}] sky130_fd_pr__pfet_01v8 $x $y3 w 4 l 4 nf 1 guard 0 topc 1 botc 0
    if {$i < 4} { rect m1 [expr {$x + 2.03}] [expr {$y3 - 2.15}] [expr {$x + 4.9 - 2.03}] [expr {$y3 + 1.79}] }
}
rect m1 [expr {$xIB - 0.15}] [expr {$y3 + 2.025}] [expr {33.7 + 4.9 * 4 + 1.92}] [expr {$y3 + 2.255}]
v1 $xIB [expr {$y3 + 2.14}]
set xret1 [expr {33.7 - 2.145}]
rect m1 30.82 [expr {$y3 - 0.33}] [expr {$xret1 + 0.115}] [expr {$y3 - 0.03}]
v1 31.0 [expr {$y3 - 0.18}]
set xvdd3 [expr {33.7 + 4.9 * 4 + 2.145}]
vw m1 $xvdd3 [expr {$y3 - 1.0}] [expr {$y3 - 2.6}] 0.23

# XMRET2D beside it: diode on RETURN2
set xr2d 68.0
device xmret2d sky130_fd_pr__pfet_01v8 $xr2d $y3 w 2 l 4 nf 5 guard 0 topc 1 botc 0
rect m1 [expr {$xr2d - 10.5}] [expr {$y3 + 1.025}] [expr {$xr2d + 10.5}] [expr {$y3 + 1.255}]
hw m1 [expr {$y3 - 2.6}] $xvdd3 $xPr
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {$xr2d - 10.725 + 4.29 * $i}]
    if {$i % 2 == 0} {
        vw m1 $x [expr {$y3 - 0.5}] [expr {$y3 - 2.6}] 0.23
    } else {
        v1 $x [expr {$y3 - 0.18}]
    }
}
hw m2 [expr {$y3 - 0.18}] [expr {$xr2d - 6.435}] [expr {$xr2d + 10.725}]
set xr2 [expr {$xr2d - 6.435}]
v1 $xr2 [expr {$y3 + 1.14}]
vw m2 $xr2 [expr {$y3 - 0.18}] [expr {$y4 + 1.14}]

# RETURN2 stack, drawn from RETURN3 on the left to VDDA on the right
for {set i 0} {$i < 9} {incr i} {
    set x [expr {33.7 + 4.9 * $i}]
    device xmret3_[expr {8 - $i}] sky130_fd_pr__pfet_01v8 $x $y4 w 2 l 4 nf 1 guard 0 topc 1 botc 0
    if {$i < 8} { rect m1 [expr {$x + 2.03}] [expr {$y4 - 1.15}] [expr {$x + 4.9 - 2.03}] [expr {$y4 + 0.79}] }
}
rect m1 30.82 [expr {$y4 + 1.025}] [expr {33.7 + 4.9 * 8 + 1.92}] [expr {$y4 + 1.255}]
v1 $xr2 [expr {$y4 + 1.14}]
v1 31.0 [expr {$y4 + 1.14}]
rect m1 30.82 [expr {$y4 - 0.33}] [expr {$xret1 + 0.115}] [expr {$y4 - 0.03}]
v1 31.0 [expr {$y4 - 0.18}]
rect m1 [expr {33.7 + 4.9 * 8 + 2.03}] [expr {$y4 - 0.33}] $xPr [expr {$y4 - 0.03}]

# ---------------------------------------------------------------- nMOS of the return path
# Top left, outside the n-well: the RETURN1 stack, XMRET1D, then XMRET3D and XMRETURN
# side by side (the last mirror, same orientation).
set ya 82.8
set yb 77.875
set yc 74.4

# RETURN1 stack, VSSA on the left, RETURN2 on the right
for {set i 0} {$i < 5} {incr i} {
    set x [expr {6.5 + 4.9 * $i}]
    device xmret2_$i sky130_fd_pr__nfet_01v8 $x $ya w 2 l 4 nf 1 guard 0 topc 1 botc 0
    if {$i < 4} { rect m1 [expr {$x + 2.03}] [expr {$ya - 1.125}] [expr {$x + 4.9 - 2.03}] [expr {$ya + 0.815}] }
}
rect m1 3.75 [expr {$ya + 1.005}] [expr {6.5 + 4.9 * 4 + 1.92}] [expr {$ya + 1.235}]
v1 3.9 [expr {$ya + 1.12}]
rect m1 0.0 [expr {$ya - 0.3}] [expr {6.5 - 2.03}] [expr {$ya}]
set xr2top [expr {6.5 + 4.9 * 4 + 2.145}]
v1 $xr2top [expr {$ya + 0.3}]
rect m2 [expr {$xr2top - 0.13}] [expr {$ya + 0.3}] 31.13 [expr {$y4 + 1.29}]

# XMRET1D: diode on RETURN1
set xr1d 16.0
device xmret1d sky130_fd_pr__nfet_01v8 $xr1d $yb w 2 l 4 nf 5 guard 0 topc 1 botc 0
rect m1 [expr {$xr1d - 10.5}] [expr {$yb + 1.005}] [expr {$xr1d + 10.5}] [expr {$yb + 1.235}]
set ysrc_b [expr {$yb - 1.6}]
ptap 0.0 [expr {$xr1d + 11.0}] $ysrc_b h
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {$xr1d - 10.725 + 4.29 * $i}]
    if {$i % 2 == 0} {
        vw m1 $x [expr {$yb - 0.5}] $ysrc_b 0.23
    } else {
        v1 $x [expr {$yb - 0.155}]
    }
}
hw m2 [expr {$yb - 0.155}] 3.9 31.0
set xr1g [expr {$xr1d - 6.435}]
v1 $xr1g [expr {$yb + 1.12}]
vw m2 $xr1g [expr {$yb - 0.155}] [expr {$yb + 1.12}]
vw m2 3.9 [expr {$yb - 0.155}] [expr {$ya + 1.12}]

# XMRET3D and XMRETURN
set xr3d 8.0
set xret [expr {$xr3d + 4.9}]
device xmret3d sky130_fd_pr__nfet_01v8 $xr3d $yc w 2 l 4 nf 1 guard 0 topc 1 botc 0
device xmreturn sky130_fd_pr__nfet_01v8 $xret $yc w 2 l 4 nf 1 guard 0 topc 1 botc 0
set ysrc_c [expr {$yc - 1.6}]
ptap 0.0 [expr {$xret - 1.5}] $ysrc_c h
foreach x [list [expr {$xr3d - 2.145}] [expr {$xret - 2.145}]] { vw m1 $x [expr {$yc - 0.5}] $ysrc_c 0.23 }
rect m1 [expr {$xr3d - 1.92}] [expr {$yc + 1.005}] 29.78 [expr {$yc + 1.235}]
rect m1 [expr {$xr3d + 2.03}] [expr {$yc + 0.7}] [expr {$xr3d + 2.26}] [expr {$yc + 1.1}]
# RETURN3 from the pMOS stack, down on metal3 past the RETURN1 track
v12 29.6 [expr {$yc + 1.12}]
v2 29.6 [expr {$y4 - 0.18}]
vw m3 29.6 [expr {$yc + 1.12}] [expr {$y4 - 0.18}]
hw m2 [expr {$y4 - 0.18}] 29.6 31.0

# ---------------------------------------------------------------- plate network
# PLATE runs on metal3 from XMRETURN down the left channel to CHOLD's top plate, and
# on metal4 from the switch to CHOLD and CINJ.
set xpl [expr {$xret + 2.145}]
v12 $xpl [expr {$yc - 0.155}]
set yplate 25.5
vw m3 $xpl [expr {$yc - 0.155}] 25.6
v3 $xpl 25.6

set xc 29.0
set yhold 13.5
device xchold sky130_fd_pr__cap_mim_m3_1 $xc $yhold w 22.21 l 22.21 nx 1 ny 1
rect m4 [expr {$xpl - 0.3}] 25.3 18.0 25.9
# bottom plate down to the guard ring
foreach x {22.0 29.0 36.0} {
    rect m3 [expr {$x - 0.5}] 0.7 [expr {$x + 0.5}] 2.5
    v12 $x 1.0
    vw m1 $x 1.0 0.0
}
rect m4 17.0 24.0 18.0 25.9

# switch side: down on metal2, up to metal4
vw m2 $xplate $Y(4) $yplate
v2 $xplate $yplate
v3 $xplate $yplate
set xci 71.0
set yci 21.0
hw m4 $yplate 36.5 [expr {$xci + 1.715}] 0.6
rect m4 36.5 24.0 37.5 $yplate

# CINJ between two dummies; dummies have both plates on VSSA
device xcinj sky130_fd_pr__cap_mim_m3_1 $xci $yci w 2.09 l 2.09 nx 3 ny 1
rect m4 [expr {$xci + 1.475}] [expr {$yci + 1.0}] [expr {$xci + 1.955}] $yplate
foreach {xtop xstrip xext} [list [expr {$xci - 6.73}] [expr {$xci - 3.195}] [expr {$xci - 8.0}] \
                                [expr {$xci + 3.57}] [expr {$xci + 7.105}] [expr {$xci + 8.0}]] {
    rect m4 $xtop [expr {$yci + 0.6}] $xstrip [expr {$yci + 2.0}]
    rect m3 [expr {$xext - 0.5}] [expr {$yci - 0.5}] [expr {$xext + 0.5}] [expr {$yci + 0.5}]
    rect m3 $xext [expr {$yci - 0.5}] [expr {$xci + ($xext > $xci ? 7.0 : -7.0)}] [expr {$yci + 0.5}]
    v12 $xext $yci
}
vw m1 [expr {$xci - 8.0}] $yci 0.0
hw m1 $yci [expr {$xci + 8.0}] $W
# OUT from CINJ's top plate to the right edge on metal4
set yout [expr {$yci - 2.7}]
rect m4 [expr {$xci - 0.95}] $yout [expr {$xci - 0.45}] [expr {$yci}]
hw m4 $yout [expr {$xci - 0.7}] [expr {$W - 1.0}] 0.5

# ---------------------------------------------------------------- supplies
# VDDA from the pMOS ring to the inverters' ring, under the top band on metal2
set yvdd 62.5
v1 31.5 $yPb
vw m2 31.5 $yPb $yvdd
hw m2 $yvdd 3.2 31.5
vw m2 3.2 $ywt $yvdd
v1 3.2 $ywt

bx 0 0 $W $H
sky130::subconn_guard_draw
ring_metal 0 0 $W $H

# ---------------------------------------------------------------- ports, in schematic order
port_label CODE3 m2 8.0 [expr {$Y(3) - 1.3}] 1 0.2
port_label CODE2 m2 8.0 [expr {$Y(2) - 1.3}] 2 0.2
port_label CODE1 m2 8.0 [expr {$Y(1) - 1.3}] 3 0.2
port_label CODE0 m2 8.0 [expr {$Y(0) - 1.3}] 4 0.2
port_label STROBE m2 8.0 [expr {$Y(4) - 1.3}] 5 0.2
port_label OUT m4 [expr {$W - 1.5}] $yout 6 0.2
port_label VCAL m2 [expr {[c 15] + 0.9}] 62.0 7 0.2
port_label IB m2 $xIB 71.0 8 0.2
port_label VDDA m1 $xPl 70.0 9 0.2
port_label VSSA m1 0.0 50.0 10 0.2

source ../../../layout/finish.tcl
