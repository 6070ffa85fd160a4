# ophwin_preamp layout
# Run from the work tree: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ophwin_preamp.tcl

source layout/common.tcl

# Every piece of metal2 to metal4 is noted with its net, so that the script can find
# shorts and narrow gaps between nets before LVS does.
set wires {}
proc note {layer net x1 y1 x2 y2} { lappend ::wires [list $layer $net $x1 $y1 $x2 $y2] }
proc metal {layer net x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer $x1 $y1 $x2 $y2
    if {$layer in {m2 m3 m4}} { note $layer $net $x1 $y1 $x2 $y2 }
}
proc hw {layer net y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    metal $layer $net [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}
proc vw {layer net x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    metal $layer $net [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}
proc v1 {net x y} {
    cbox $x $y 0.26; sky130::via1_draw
    note m2 $net [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc v2 {net x y} {
    cbox $x $y 0.28; sky130::via2_draw
    note m2 $net [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    note m3 $net [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
proc v3 {net x y} {
    cbox $x $y 0.32; sky130::via3_draw
    metal m3 $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    note m4 $net [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal3 drop between two metal2 points
proc drop {net x y1 y2} {
    v2 $net $x $y1
    v2 $net $x $y2
    vw m3 $net $x $y1 $y2
}


# MOS with its diffusion centred on x y, total width w, gates contacted on top only.
# botc 0 moves the device down in its own frame (0.18 um pfet, 0.155 um nfet).
array set cols {}
array set gy {}
array set yc {}
array set fw {}
proc mos {inst kind x y w l nf} {
    set dev [dict get {p pfet_01v8_lvt n nfet_01v8 nl nfet_01v8_lvt} $kind]
    set shift [expr {$kind eq "p" ? 0.18 : 0.155}]
    set above [expr {$kind eq "p" ? 0.32 : 0.275}]
    set f [expr {$w / double($nf)}]
    device $inst sky130_fd_pr__$dev $x [expr {$y + $shift}] w $f l $l nf $nf guard 0 topc 1 botc 0
    set pitch [expr {$l + 0.29}]
    set c {}
    for {set i 0} {$i <= $nf} {incr i} { lappend c [expr {$x + ($i - $nf / 2.0) * $pitch}] }
    set ::cols($inst) $c
    set ::yc($inst) $y
    set ::fw($inst) $f
    set ::gy($inst) [expr {$y + $f / 2.0 + $above}]
    # fingers' gates joined on metal1
    rect m1 [expr {[lindex $c 0] + 0.195}] [expr {$::gy($inst) - 0.115}] \
            [expr {[lindex $c end] - 0.195}] [expr {$::gy($inst) + 0.115}]
}
proc col {inst i} { return [lindex $::cols($inst) $i] }
proc xmid {inst} { return [expr {([lindex $::cols($inst) 0] + [lindex $::cols($inst) end]) / 2.0}] }
proc ytrack {inst k} {
    # two metal2 tracks inside the diffusion: k = -1 lower, +1 upper
    set f $::fw($inst)
    set d [expr {$f >= 3 ? $f / 4.0 : 0.35}]
    return [expr {$::yc($inst) + $k * $d}]
}

# strap every other source/drain column (parity 0: even columns) on metal2 at y
proc strap {inst parity net y} {
    set xs {}
    set i 0
    foreach x $::cols($inst) {
        if {$parity eq "all" || $i % 2 == $parity} { v1 $net $x $y; lappend xs $x }
        incr i
    }
    if {[llength $xs] > 1} { hw m2 $net $y [lindex $xs 0] [lindex $xs end] }
}
# gate pin: via1 on the gate bar
proc gpin {inst net x} { v1 $net $x $::gy($inst) }

# tap rings: x1..y2 are the contact centrelines
proc ring_metal {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] \
                           $x2 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]] {
        bx [expr {$a - 0.085}] $b [expr {$c + 0.085}] $d; paint mcon
    }
    foreach {a b c d} [list [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y1 \
                           [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y2] {
        bx $a [expr {$b - 0.085}] $c [expr {$d + 0.085}]; paint mcon
    }
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}
proc pring {x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; sky130::subconn_guard_draw; ring_metal $x1 $y1 $x2 $y2 }
proc nring {x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; sky130::nwell_draw; ring_metal $x1 $y1 $x2 $y2 }

# straight tap strip between two ring centrelines, horizontal (h) or vertical (v)
proc tap_strip {type a c b {dir h}} {
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    set diff [expr {$type eq "n" ? "nsd" : "psd"}]
    foreach {layer inset half} [list $diff 0 0.085 li 0 0.085 $contact 0.3 0.085 mcon 0.3 0.085 m1 0 0.115] {
        if {$dir eq "h"} {
            rect $layer [expr {$a + $inset}] [expr {$c - $half}] [expr {$b - $inset}] [expr {$c + $half}]
        } else {
            rect $layer [expr {$c - $half}] [expr {$a + $inset}] [expr {$c + $half}] [expr {$b - $inset}]
        }
    }
}

# tie a metal2 point to a ring's metal1 at (x, yring) through metal3
proc tie {net x y yring} {
    v1 $net $x $yring
    drop $net $x $y $yring
}

set top ophwin_preamp
start_cell $top

# ---------------------------------------------------------------- resistors
# Bias filter resistors: 3 x 40 segments of 50 um (w 0.35), a shorted dummy at each end.
# Segment i of a chain is linked to i+1 at the bottom for even i and at the top for odd i,
# so both ends of an even chain are top pads.
set r35x 56.5
set r35y 36.25
device xr35 sky130_fd_pr__res_high_po_0p35 $r35x $r35y w 0.35 l 50 nx 122 guard 0
proc r35 {i} { return [expr {$::r35x + 0.83 * ($i - 60.5)}] }
proc chain {xs ytop ybot w} {
    set n [llength $xs]
    for {set j 0} {$j < $n - 1} {incr j} {
        set y [expr {$j % 2 == 0 ? $ybot : $ytop}]
        rect m1 [expr {[lindex $xs $j] - $w / 2.0}] [expr {$y - 0.5}] [expr {[lindex $xs [expr {$j + 1}]] + $w / 2.0}] [expr {$y + 0.5}]
    }
}
foreach first {1 41 81} {
    set xs {}
    for {set i $first} {$i < $first + 40} {incr i} { lappend xs [r35 $i] }
    chain $xs [expr {$r35y + 26.0}] [expr {$r35y - 26.0}] 0.25
}

# w 0.69 segments, one call per resistor (their lengths differ), dummies at the ends
set r69y 36.25
array set r69 {}
proc r69 {inst l n x} {
    device $inst sky130_fd_pr__res_high_po_0p69 [expr {$x + 1.17 * ($n - 1) / 2.0}] $::r69y w 0.69 l $l nx $n guard 0
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$x + 1.17 * $i}] }
    set ::r69($inst) $xs
    chain $xs [expr {$::r69y + $l / 2.0 + 1.0}] [expr {$::r69y - $l / 2.0 - 1.0}] 0.25
    return [expr {[lindex $xs end] + 2.69}]
}
set x 109.4
set x [r69 xr69dl 58 1 $x]
set x [r69 xrsinkd 46.25 4 $x]
set x [r69 xrfoldb 51.5 6 $x]
set x [r69 xrbtail 58 2 $x]
set x [r69 xrbsink 58 1 $x]
set x [r69 xr69dr 58 1 $x]

# wide sink resistors
device xrsink sky130_fd_pr__res_high_po_2p85 138.5 36.25 w 2.85 l 15.6 guard 0
device xreprres sky130_fd_pr__res_high_po_2p85 143.5 36.25 w 2.85 l 42 guard 0

pring 2.5 2.5 148.0 70.0

# dummies and grounded ends to the ring on metal1
foreach xd [list [r35 0] [r35 121] [lindex $r69(xr69dl) 0] [lindex $r69(xr69dr) 0]] {
    rect m1 [expr {$xd - 0.2}] 2.5 [expr {$xd + 0.2}] 12.0
    rect m1 [expr {$xd - 0.2}] 60.5 [expr {$xd + 0.2}] 70.0
}
foreach inst {xrsinkd xrfoldb xrbtail} {
    set xd [lindex $r69($inst) 0]
    rect m1 [expr {$xd - 0.2}] 60.5 [expr {$xd + 0.2}] 70.0
}
rect m1 [expr {[lindex $r69(xrbsink) 0] - 0.2}] 2.5 [expr {[lindex $r69(xrbsink) 0] + 0.2}] 12.0
rect m1 138.0 2.5 139.0 28.0
rect m1 143.0 2.5 144.0 15.0

# ---------------------------------------------------------------- MIM singles
device xcref sky130_fd_pr__cap_mim_m3_1 170.0 36.25 w 31.4 l 31.4 wmax 40 lmax 40 nx 1 ny 1
device xcmiller sky130_fd_pr__cap_mim_m3_1 212.0 36.25 w 31.5 l 31.5 wmax 40 lmax 40 nx 1 ny 1
# Miller zero resistor, right of CMILLER
set xrz 240.0
set yrz 85.0
device xrz sky130_fd_pr__res_high_po_0p69 $xrz $yrz w 0.69 l 40 nx 1 guard 0

# ---------------------------------------------------------------- nMOS filter capacitors
mos xcvbn n 68.87 86.0 120 20 6
mos xcvcasn n 158.9 86.0 40 20 2
pring 4.0 74.0 183.0 100.0

# ---------------------------------------------------------------- nMOS
mos xmsink n 33.8 110.0 80 1 40
mos xrepsink n 73.92 110.0 32 1 16
mos xnsinkd n 88.885 110.0 2 1 1
mos xbtail n 94.82 110.0 3.2 1 2
mos xbsink n 102.69 110.0 6.4 1 4
mos xmcasc nl 21.74 125.0 60 2 12
mos xrepcasc nl 44.08 125.0 24 2 4
mos xncascd nl 53.845 125.0 15 2 1
mos xbinp nl 65.29 125.0 20 6 2
mos xbinn nl 79.87 125.0 20 6 2

# reference divider: two columns of 15 units, the unit at each column end a dummy
set nrefx {126.0 149.445}
set nrefy0 107.5
set k 1
for {set c 0} {$c < 2} {incr c} {
    for {set j 0} {$j < 15} {incr j} {
        set y [expr {$nrefy0 + 2.0 * $j}]
        if {$j == 0 || $j == 14} {
            set inst xnrefdummy${c}_$j
        } elseif {$c == 0 && $j == 7} {
            set inst xnrefm
        } else {
            set inst xnrefd$k
            incr k
        }
        mos $inst n [lindex $nrefx $c] $y 1 20 1
    }
}

pring 4.0 104.0 162.5 138.0
tap_strip p 4.0 114.5 110.0
tap_strip p 104.0 138.6 138.0 v

# ---------------------------------------------------------------- Mf array
# 4 rows of 10 units between dummies. Mf, Mpz (P) and the replica (R) sit on a
# checkerboard whose centre is between rows 1 and 2, so each group's centroid is the array's.
set mfx0 14.0
set mfy0 152.0
array set mfkind {}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 12} {incr c} {
        set x [expr {$mfx0 + 13.6 * $c}]
        set y [expr {$mfy0 + 20.0 * $r}]
        if {$c == 0 || $c == 11} {
            set kind D
        } elseif {$r == 1 && $c == 5} {
            set kind F
        } elseif {($r + $c - 1) % 2 == 0} {
            set kind R
        } else {
            set kind P
        }
        set mfkind($r,$c) $kind
    }
}
set np 1
set nr 1
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 12} {incr c} {
        switch $mfkind($r,$c) {
            D { set inst xmfdummy${r}_$c }
            F { set inst xmf }
            P { set inst xmpz$np; incr np }
            R { set inst xmrep$nr; incr nr }
        }
        set mfinst($r,$c) $inst
        mos $inst p [expr {$mfx0 + 13.6 * $c}] [expr {$mfy0 + 20.0 * $r}] 16 12 1
    }
}
nring 5.7 141.5 171.9 222.5
foreach r {0 1 2} { tap_strip n 5.7 [expr {$mfy0 + 20.0 * $r + 10.0}] 171.9 }

# ---------------------------------------------------------------- Cf and Cpz array
# three rows of 7 units between dummies, Cf in the middle of the middle row
set cfx 228.3
set cfy {170.0 182.0 194.0}
foreach y $cfy r {0 1 2} { device xcpz_row$r sky130_fd_pr__cap_mim_m3_1 $cfx $y w 6.92 l 6.92 nx 9 ny 1 }
proc cfunit {k} { return [expr {$::cfx + 9.98 * ($k - 4) - 0.73}] }

# ---------------------------------------------------------------- pMOS
mos xpbias p 74.32 231.0 80 8 16
mos xpsinkb p 161.22 231.0 20 8 4
mos xpcascb p 198.38 231.0 20 8 4
mos xmload p 74.32 242.0 80 8 16
mos xrepload p 161.22 242.0 28.16 8 4
mos xpmfd p 189.945 242.0 8 16 1
mos xpmfm p 208.235 242.0 8 16 1
mos xcpb p 68.87 260.0 120 20 6
mos xrepin p 142.57 260.0 160 0.7 8
mos xbout p 152.82 260.0 16 2 2
mos xbmird p 160.255 260.0 4 2 1
mos xbmiro p 164.545 260.0 4 2 1
nring 4.0 226.5 219.5 272.5
tap_strip n 4.0 236.0 219.5
tap_strip n 4.0 248.0 219.5

# input device in a ring of its own
mos xmin p 246.0 249.5 400 0.7 20
nring 234.4 237.5 257.6 262.5
pring 231.5 234.5 260.5 265.5

# outer ring
pring 0.0 0.0 276.0 276.0

# ---------------------------------------------------------------- wiring
# Metal2 runs horizontally and metal3 vertically between the regions. A net leaves a
# device on a metal2 strap, drops on metal3 to a channel between rows and joins its
# spine there.

# (x1,y1) and (x2,y2) on metal2, through a metal2 run at yc
proc link {net x1 y1 x2 y2 yc} {
    if {abs($y1 - $yc) > 0.01} { drop $net $x1 $y1 $yc }
    if {abs($y2 - $yc) > 0.01} { drop $net $x2 $y2 $yc }
    hw m2 $net $yc $x1 $x2
}
# metal1 bridge from a drain column up to its own gate bar (diode)
proc diode {inst i} {
    set x [col $inst $i]
    set g $::gy($inst)
    rect m1 [expr {$x - 0.115}] $::yc($inst) [expr {$x + 0.115}] [expr {$g + 0.115}]
    set x0 [expr {$i == 0 ? $x : [col $inst [expr {$i - 1}]] + 0.195}]
    set x1 [expr {$i == 0 ? [col $inst 1] - 0.195 : $x}]
    rect m1 [expr {min($x0, $x1) - 0.115}] [expr {$g - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$g + 0.115}]
}

# resistor pins
set rtop [expr {$r35y + 26.0}]
foreach {i net} {1 IB_PRE 40 PBF 41 VBN 80 VBNF 81 VCASN 120 VCASNF} { v1 $net [r35 $i] $rtop }
proc r69top {inst i l} { return [list [lindex $::r69($inst) $i] [expr {$::r69y + $l / 2.0 + 1.0}]] }
lassign [r69top xrsinkd 3 46.25] xnsd ynsd
lassign [r69top xrfoldb 5 51.5] xfoldb yfoldb
lassign [r69top xrbtail 1 58] xbns ybns
lassign [r69top xrbsink 0 58] xbos ybos
foreach {net x y} [list NSD $xnsd $ynsd FOLDB $xfoldb $yfoldb BNS $xbns $ybns BOS $xbos $ybos \
                       NSINK 138.5 45.05 RNSINK 143.5 58.25] { v1 $net $x $y }

# nMOS filter capacitors: every source and drain to VSSA, gates VBNF and VCASNF
strap xcvbn all VSSA 78.0
strap xcvcasn all VSSA 78.0
hw m2 VSSA 78.0 4.0 [col xcvbn 0]
v1 VSSA 4.0 78.0
hw m2 VSSA 78.0 [col xcvcasn 2] 183.0
v1 VSSA 183.0 78.0

# rings to the outer ring
rect m1 0 34.8 2.5 35.2
rect m1 0 86.8 4.0 87.2
rect m1 0 119.8 4.0 120.2
rect m1 260.5 249.8 276.0 250.2

# nMOS row 1: sinks
strap xmsink 0 NSINK [ytrack xmsink -1]
strap xmsink 1 FOLD [ytrack xmsink 1]
strap xrepsink 0 RNSINK [ytrack xrepsink -1]
strap xrepsink 1 RFOLD [ytrack xrepsink 1]
strap xnsinkd 0 NSD [ytrack xnsinkd -1]
strap xnsinkd 1 VBN [ytrack xnsinkd 1]
diode xnsinkd 1
strap xbtail 0 BNS [ytrack xbtail -1]
hw m2 BNS [ytrack xbtail -1] [col xbtail 2] 96.6
strap xbtail 1 TAIL [ytrack xbtail 1]
strap xbsink 0 BOS [ytrack xbsink -1]
hw m2 BOS [ytrack xbsink -1] [col xbsink 4] 105.8
strap xbsink 1 VIN_REP [ytrack xbsink 1]

# VBNF gates on a metal2 run above row 1
set yvbnf 112.2
foreach {inst x} {xmsink 50.0 xrepsink 80.0 xbtail 94.0 xbsink 102.7} {
    gpin $inst VBNF $x
    vw m2 VBNF $x $gy($inst) $yvbnf 0.3
}
hw m2 VBNF $yvbnf 50.0 102.7
drop VBNF [r35 80] $rtop $yvbnf
v1 VBNF [r35 80] $gy(xcvbn)
v2 VBNF [r35 80] $gy(xcvbn)

# nMOS row 2: cascodes, cascode bias and the buffer pair
strap xmcasc 0 FOLD [ytrack xmcasc -1]
strap xmcasc 1 OUT [ytrack xmcasc 1]
strap xrepcasc 0 RFOLD [ytrack xrepcasc -1]
strap xrepcasc 1 REF [ytrack xrepcasc 1]
strap xncascd 0 FOLDB [ytrack xncascd -1]
strap xncascd 1 VCASN [ytrack xncascd 1]
diode xncascd 1
hw m2 TAIL [ytrack xbinp -1] [col xbinp 0] 94.82
foreach x [list [col xbinp 0] [col xbinp 2] [col xbinn 0] [col xbinn 2]] { v1 TAIL $x [ytrack xbinp -1] }
strap xbinp 1 MIRROR [ytrack xbinp 1]
hw m2 MIRROR [ytrack xbinp 1] [col xbinp 1] 66.5
strap xbinn 1 STAGE1 [ytrack xbinn 1]
hw m2 STAGE1 [ytrack xbinn 1] [col xbinn 1] 80.5

# VCASNF gates: the two cascodes joined on metal1
rect m1 35.2 [expr {$gy(xmcasc) - 0.115}] 37.7 [expr {$gy(xmcasc) + 0.115}]
rect m1 37.3 [expr {$gy(xmcasc) - 0.115}] 37.7 [expr {$gy(xrepcasc) + 0.115}]
rect m1 37.3 [expr {$gy(xrepcasc) - 0.115}] 39.8 [expr {$gy(xrepcasc) + 0.115}]
v1 VCASNF 37.5 $gy(xmcasc)
drop VCASNF 37.5 $gy(xmcasc) 98.4
hw m2 VCASNF 98.4 37.5 140.0
drop VCASNF [r35 120] $rtop 98.4
v1 VCASNF 140.0 $gy(xcvcasn)
vw m2 VCASNF 140.0 $gy(xcvcasn) 98.4 0.3

# channel below row 1, down to the resistors
link NSINK 58.0 [ytrack xmsink -1] 138.5 45.05 99.6
link RNSINK 64.5 [ytrack xrepsink -1] 143.5 58.25 100.8
link NSD [col xnsinkd 0] [ytrack xnsinkd -1] $xnsd $ynsd 102.0
link VBN [col xnsinkd 1] [ytrack xnsinkd 1] 147.5 102.6 102.6
link BNS 96.6 [ytrack xbtail -1] $xbns $ybns 105.0
link BOS 105.8 [ytrack xbsink -1] $xbos $ybos 106.2
drop FOLDB [col xncascd 0] [ytrack xncascd -1] 117.0
hw m2 FOLDB 117.0 [col xncascd 0] 110.5
link FOLDB 110.5 117.0 $xfoldb $yfoldb 103.8

# channel between rows 1 and 2
drop FOLD [col xmsink 9] [ytrack xmsink 1] [ytrack xmcasc -1]
link RFOLD 66.0 [ytrack xrepsink 1] 47.5 [ytrack xrepcasc -1] 113.4
hw m2 RFOLD 113.4 47.5 134.0
drop TAIL 94.82 [ytrack xbtail 1] [ytrack xbinp -1]
link VCASN [col xncascd 1] [ytrack xncascd 1] 112.0 115.8 115.8

# reference divider
set i 0
foreach c {0 1} {
    set xu [lindex $nrefx $c]
    set x0 [expr {$xu - 10.145}]
    set x1 [expr {$xu + 10.145}]
    for {set j 0} {$j < 15} {incr j} {
        set y [expr {$nrefy0 + 2.0 * $j}]
        set g [expr {$y + 0.775}]
        rect m1 [expr {$x0 - 0.7}] [expr {$y - 0.2}] $x0 [expr {$y + 0.2}]
        if {$c == 0 && $j == 7} {
            # xnrefm: drain to GATE, gate to the NREF bar on metal2
            v1 GATE $x1 $y
            hw m2 GATE $y $x1 173.4
            v1 NREF $xu $g
            hw m2 NREF $g $xu [expr {$x1 + 0.7}]
            v1 NREF [expr {$x1 + 0.7}] $g
            continue
        }
        rect m1 [expr {$x1 - 0.115}] $y [expr {$x1 + 0.115}] [expr {$g + 0.115}]
        rect m1 [expr {$x1 - 0.4}] [expr {$g - 0.115}] [expr {$x1 + 0.115}] [expr {$g + 0.115}]
        if {$j == 0 || $j == 14} {
            # dummy: gate and drain to the source
            rect m1 [expr {$x0 - 0.115}] $y [expr {$x0 + 0.4}] [expr {$g + 0.115}]
        } else {
            rect m1 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.7}] [expr {$y + 0.2}]
        }
    }
}
# source bar of the left column (the right column's is a tap strip), drain bars
vw m1 VSSA 115.155 104.0 137.0 0.3
foreach x {136.845 160.29} { vw m1 NREF $x [expr {$nrefy0 - 0.2}] [expr {$nrefy0 + 28.2}] 0.3 }
v1 NREF 136.845 110.5
v1 NREF 160.29 110.5
hw m2 NREF 110.5 136.845 160.29
v1 NREF 160.29 125.0
hw m2 NREF 125.0 160.29 161.0

# channel above row 2, towards the spines
drop FOLD 12.0 [ytrack xmcasc -1] 133.6
hw m2 FOLD 133.6 12.0 167.6
drop OUT 29.7 [ytrack xmcasc 1] 134.2
hw m2 OUT 134.2 29.7 178.2
drop REF 43.0 [ytrack xrepcasc 1] 134.8
gpin xbinn REF 85.5
drop REF 85.5 $gy(xbinn) 134.8
hw m2 REF 134.8 43.0 174.6
drop MIRROR 66.5 [ytrack xbinp 1] 135.4
hw m2 MIRROR 135.4 66.5 157.0
drop STAGE1 80.5 [ytrack xbinn 1] 136.0
hw m2 STAGE1 136.0 80.5 169.0
gpin xbinp GREP 70.9
v2 GREP 70.9 $gy(xbinp)
vw m3 GREP 70.9 $gy(xbinp) 132.0
drop VIN_REP 103.5 [ytrack xbsink 1] 136.6
hw m2 VIN_REP 136.6 103.5 $xrz

# resistor channel
link VBN [r35 41] $rtop 147.5 72.2 72.2
link VCASN [r35 81] $rtop 112.0 72.8 72.8

# ---------------------------------------------------------------- Mf array wiring
# tracks in each row, relative to the row centre
array set mftrack {VDDP 6.0 IN 3.6 GATE 1.2 REF -1.2 PZ -3.6 OUT -6.0}
array set spine {FOLD 167.6 STAGE1 169.0 GATE 173.4 REF 174.6 IN 175.8 PZ 177.0 OUT 178.2}
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$mfy0 + 20.0 * $r}]
    set used {}
    for {set c 0} {$c < 12} {incr c} {
        set inst $mfinst($r,$c)
        set xc [expr {$mfx0 + 13.6 * $c}]
        switch $mfkind($r,$c) {
            D { lassign {VDDP VDDP VDDP} s d g }
            F { lassign {IN OUT GATE} s d g }
            P { lassign {PZ OUT GATE} s d g }
            R { lassign {REF GATE GATE} s d g }
        }
        v1 $s [col $inst 0] [expr {$y + $mftrack($s)}]
        v1 $d [col $inst 1] [expr {$y + $mftrack($d)}]
        gpin $inst $g $xc
        drop $g $xc $gy($inst) [expr {$y + $mftrack($g)}]
        foreach n [list $s $d $g] x [list [col $inst 0] [col $inst 1] $xc] {
            if {![info exists lo($n)] || $x < $lo($n)} { set lo($n) $x }
        }
    }
    foreach n {IN GATE REF PZ OUT} {
        if {![info exists lo($n)]} continue
        hw m2 $n [expr {$y + $mftrack($n)}] $lo($n) $spine($n)
        v2 $n $spine($n) [expr {$y + $mftrack($n)}]
    }
    array unset lo
    # dummies to the ring
    hw m2 VDDP [expr {$y + 6.0}] 5.7 [col $mfinst($r,0) 1]
    v1 VDDP 5.7 [expr {$y + 6.0}]
    hw m2 VDDP [expr {$y + 6.0}] [col $mfinst($r,11) 0] 171.9
    v1 VDDP 171.9 [expr {$y + 6.0}]
}
vw m3 GATE $spine(GATE) 121.5 [expr {$mfy0 + 60.0 + 1.2}]
v2 GATE $spine(GATE) 121.5
vw m3 REF $spine(REF) 55.0 247.3
v2 REF $spine(REF) 134.8
vw m3 IN $spine(IN) [expr {$mfy0 + 20.0 + 3.6}] 176.0
vw m3 PZ $spine(PZ) [expr {$mfy0 - 3.6}] [expr {$mfy0 + 60.0 - 3.6}]
vw m3 OUT $spine(OUT) 134.2 224.6
v2 OUT $spine(OUT) 134.2
vw m3 FOLD $spine(FOLD) 133.6 249.0
v2 FOLD $spine(FOLD) 133.6
vw m3 STAGE1 $spine(STAGE1) 57.5 267.5
v2 STAGE1 $spine(STAGE1) 136.0

# ---------------------------------------------------------------- Cf and Cpz wiring
# Bottom plates (OUT) joined on metal3 along each row; top plates up or down on metal4
# to a bus between rows. The dummies' plates are shorted.
foreach y $cfy r {0 1 2} {
    metal m3 OUT [expr {[cfunit 0] - 3.66}] [expr {$y - 3.66}] [expr {[cfunit 8] + 5.12}] [expr {$y + 3.66}]
    metal m3 OUT $spine(OUT) [expr {$y - 0.4}] [expr {[cfunit 0] - 3.6}] [expr {$y + 0.4}]
    foreach k {0 8} {
        metal m4 OUT [expr {[cfunit $k] + 3.0}] [expr {$y - 1.0}] [expr {[cfunit $k] + 4.8}] [expr {$y + 1.0}]
    }
    for {set k 1} {$k < 8} {incr k} {
        set x [cfunit $k]
        if {$r == 1 && $k == 4} {
            metal m4 IN [expr {$x - 1.0}] [expr {$y - 3.2}] [expr {$x + 1.0}] 175.5
            continue
        }
        set bus [expr {$r == 0 ? $y - 6.0 : $y + 6.0}]
        metal m4 PZ [expr {$x - 1.0}] [expr {$y + ($r == 0 ? -3.2 : 3.2)}] [expr {$x + 1.0}] $bus
    }
}
foreach bus {164.0 188.0 200.0} {
    metal m4 PZ [expr {$spine(PZ) - 0.3}] [expr {$bus - 0.5}] [expr {[cfunit 7] + 1.0}] [expr {$bus + 0.5}]
    v3 PZ $spine(PZ) $bus
}
metal m4 IN [expr {$spine(IN) - 0.3}] 175.5 [expr {[cfunit 4] + 1.0}] 176.5
v3 IN $spine(IN) 176.0

# ---------------------------------------------------------------- MIM singles wiring
# CREF top (REF) and bottom (VDDP), CMILLER top (STAGE1) and bottom (CZ), CZ through the
# zero resistor to VIN_REP
metal m4 REF [expr {$spine(REF) - 1.0}] 51.0 [expr {$spine(REF) + 1.0}] 55.3
v3 REF $spine(REF) 55.0
set xcrefb [expr {170.0 + 16.37}]
metal m4 VDDP [expr {$xcrefb - 0.24}] 51.0 [expr {$xcrefb + 0.24}] 54.8
v3 VDDP $xcrefb 54.5
vw m3 VDDP $xcrefb 54.5 143.0
v2 VDDP $xcrefb 143.0
hw m2 VDDP 143.0 171.9 $xcrefb
v1 VDDP 171.9 143.0
v3 STAGE1 $spine(STAGE1) 57.5
metal m4 STAGE1 $spine(STAGE1) 57.0 201.0 58.0
metal m4 STAGE1 199.0 50.0 201.0 58.0
set xcmb [expr {212.0 + 16.42}]
metal m4 CZ [expr {$xcmb - 0.24}] 51.0 [expr {$xcmb + 0.24}] 54.8
v3 CZ $xcmb 54.5
set yrzb [expr {$yrz - 21.0}]
set yrzt [expr {$yrz + 21.0}]
vw m3 CZ $xcmb 54.5 60.0
hw m3 CZ 60.0 $xcmb $xrz 0.4
vw m3 CZ $xrz 60.0 $yrzb
v2 CZ $xrz $yrzb
v1 CZ $xrz $yrzb
v1 VIN_REP $xrz $yrzt
drop VIN_REP $xrz $yrzt 136.6

# ---------------------------------------------------------------- long spines
# IB_PRE and PBF straight up from the bias filter resistor
rect m1 7.0 [expr {$gy(xpbias) - 0.115}] 8.3 [expr {$gy(xpbias) + 0.115}]
drop IB_PRE [r35 1] $rtop $gy(xpbias)
v1 IB_PRE [r35 1] $gy(xpbias)
drop PBF [r35 40] $rtop $gy(xcpb)
v1 PBF [r35 40] $gy(xmload)
v2 PBF [r35 40] $gy(xmload)
v1 PBF [r35 40] $gy(xcpb)
vw m3 RFOLD 134.0 113.4 265.0
v2 RFOLD 134.0 113.4
vw m3 VBN 147.5 72.2 232.25
vw m3 VCASN 112.0 72.8 223.8
v2 VCASN 112.0 115.8
vw m3 MIRROR 157.0 135.4 261.0
v2 MIRROR 157.0 135.4
vw m3 VIN_REP 153.5 136.6 262.0
v2 VIN_REP 153.5 136.6
vw m3 NREF 161.0 125.0 234.6
v2 NREF 161.0 125.0

# channel runs ending on a spine
foreach {net x y} {REF 174.6 247.3 VCASN 112.0 223.8 OUT 178.2 224.6 NREF 161.0 234.6
                   FOLD 167.6 249.0 VBN 147.5 102.6 VBN 147.5 72.2 VCASN 112.0 72.8} {
    v2 $net $x $y
}

# ---------------------------------------------------------------- pMOS wiring
# row 1: IB_PRE gate line across all three devices, diode jog on xpbias
rect m1 [col xpbias 0] [expr {$gy(xpbias) - 0.115}] [col xpcascb end] [expr {$gy(xpbias) + 0.115}]
strap xpbias 0 VDDP [ytrack xpbias -1]
hw m2 VDDP [ytrack xpbias -1] 4.0 [col xpbias 0]
v1 VDDP 4.0 [ytrack xpbias -1]
strap xpbias 1 IB_PRE [ytrack xpbias 1]
v1 IB_PRE [col xpbias 1] $gy(xpbias)
vw m2 IB_PRE [col xpbias 1] [ytrack xpbias 1] $gy(xpbias) 0.3
strap xpsinkb 0 VDDP [ytrack xpsinkb -1]
tie VDDP 158.5 [ytrack xpsinkb -1] 226.5
strap xpsinkb 1 VBN [ytrack xpsinkb 1]
hw m2 VBN [ytrack xpsinkb 1] 147.5 [col xpsinkb 1]
v2 VBN 147.5 [ytrack xpsinkb 1]
strap xpcascb 0 VDDP [ytrack xpcascb -1]
hw m2 VDDP [ytrack xpcascb -1] [col xpcascb 4] 219.5
v1 VDDP 219.5 [ytrack xpcascb -1]
strap xpcascb 1 VCASN [ytrack xpcascb 1]
link VCASN 112.0 223.8 191.0 [ytrack xpcascb 1] 223.8

# row 2: loads and the Mf bias pair
strap xmload 0 VDDP [ytrack xmload -1]
hw m2 VDDP [ytrack xmload -1] 4.0 [col xmload 0]
v1 VDDP 4.0 [ytrack xmload -1]
strap xmload 1 OUT [ytrack xmload 1]
hw m2 OUT [ytrack xmload 1] [col xmload 15] 136.5
link OUT $spine(OUT) 224.6 136.5 [ytrack xmload 1] 224.6
rect m1 [expr {[col xmload end] - 0.3}] [expr {$gy(xmload) - 0.115}] 141.5 [expr {$gy(xmload) + 0.115}]
rect m1 141.3 [expr {$gy(xmload) - 0.115}] 141.7 [expr {$gy(xrepload) + 0.115}]
rect m1 141.3 [expr {$gy(xrepload) - 0.115}] [expr {[col xrepload 0] + 0.3}] [expr {$gy(xrepload) + 0.115}]
strap xrepload 0 VDDP [ytrack xrepload -1]
tie VDDP 150.0 [ytrack xrepload -1] 236.0
strap xrepload 1 REF [ytrack xrepload 1]
hw m2 REF [ytrack xrepload 1] [col xrepload 3] $spine(REF)
v2 REF $spine(REF) [ytrack xrepload 1]
rect m1 [expr {[col xpmfd 0] + 0.1}] [expr {$gy(xpmfd) - 0.115}] [expr {[col xpmfm 1] - 0.1}] [expr {$gy(xpmfd) + 0.115}]
v1 VDDP [col xpmfd 0] 240.0
tie VDDP [col xpmfd 0] 240.0 236.0
v1 VDDP [col xpmfm 0] 240.0
tie VDDP [col xpmfm 0] 240.0 236.0
v1 IB_MF [col xpmfd 1] 244.0
v1 IB_MF [col xpmfd 1] $gy(xpmfd)
vw m2 IB_MF [col xpmfd 1] 244.0 $gy(xpmfd) 0.3
v1 NREF [col xpmfm 1] 244.0
hw m2 NREF 244.0 [col xpmfm 1] 217.3
link NREF 161.0 234.6 217.3 244.0 234.6

# row 3: filter capacitor, replica input, buffer output stage and mirror
# xcpb is a MOS capacitor: gate PBF from the spine, every source and drain on VDDP
strap xcpb all VDDP 255.0
hw m2 VDDP 255.0 4.0 [col xcpb 0]
v1 VDDP 4.0 255.0
strap xrepin 0 VDDP 255.0
tie VDDP 139.6 255.0 248.0
strap xrepin 1 RFOLD 265.0
hw m2 RFOLD 265.0 134.0 [col xrepin 1]
v2 RFOLD 134.0 265.0
rect m1 [expr {[col xrepin end] - 0.3}] [expr {$gy(xrepin) - 0.115}] 147.1 [expr {$gy(xrepin) + 0.115}]
v1 REF 146.9 $gy(xrepin)
link REF $spine(REF) 247.3 146.9 $gy(xrepin) 247.3
strap xbout 0 VDDP [ytrack xbout -1]
tie VDDP 151.0 [ytrack xbout -1] 248.0
strap xbout 1 VIN_REP [ytrack xbout 1]
hw m2 VIN_REP [ytrack xbout 1] [col xbout 1] 153.5
v2 VIN_REP 153.5 [ytrack xbout 1]
v1 STAGE1 153.0 $gy(xbout)
vw m2 STAGE1 153.0 $gy(xbout) 267.5 0.3
hw m2 STAGE1 267.5 153.0 $spine(STAGE1)
v2 STAGE1 $spine(STAGE1) 267.5
rect m1 [expr {[col xbmird 0] + 0.1}] [expr {$gy(xbmird) - 0.115}] [expr {[col xbmiro 1] - 0.1}] [expr {$gy(xbmird) + 0.115}]
v1 VDDP [col xbmird 0] [ytrack xbmird -1]
tie VDDP [col xbmird 0] [ytrack xbmird -1] 248.0
v1 VDDP [col xbmiro 0] [ytrack xbmiro -1]
tie VDDP [col xbmiro 0] [ytrack xbmiro -1] 248.0
v1 MIRROR [col xbmird 1] [ytrack xbmird 1]
hw m2 MIRROR [ytrack xbmird 1] 157.0 [col xbmird 1]
v2 MIRROR 157.0 [ytrack xbmird 1]
v1 MIRROR [col xbmird 1] $gy(xbmird)
vw m2 MIRROR [col xbmird 1] [ytrack xbmird 1] $gy(xbmird) 0.3
v1 STAGE1 [col xbmiro 1] [ytrack xbmiro 1]
hw m2 STAGE1 [ytrack xbmiro 1] [col xbmiro 1] $spine(STAGE1)
v2 STAGE1 $spine(STAGE1) [ytrack xbmiro 1]

# input device: source to its ring, drain (FOLD) out on metal2, gate up to its pin
strap xmin 0 VDDP [ytrack xmin -1]
hw m2 VDDP [ytrack xmin -1] [col xmin end] 257.6
v1 VDDP 257.6 [ytrack xmin -1]
strap xmin 1 FOLD [ytrack xmin 1]
hw m2 FOLD [ytrack xmin 1] 235.2 [col xmin 1]
link FOLD $spine(FOLD) 249.0 235.2 [ytrack xmin 1] 249.0
gpin xmin GIN 246.0
drop GIN 246.0 $gy(xmin) 268.0

# wells: Mf ring and the input ring to the pMOS ring, CREF's bottom plate to the Mf ring
tie VDDP 100.0 222.5 226.5
v1 VDDP 100.0 222.5
v1 VDDP 219.5 250.0
v1 VDDP 234.4 250.0
hw m2 VDDP 250.0 219.5 234.4

# ---------------------------------------------------------------- ports
port_label IN m3 $spine(IN) 175.6 1 0.3
port_label GIN m3 246.0 268.0 2 0.3
port_label PZ m3 $spine(PZ) 182.0 3 0.3
port_label VIN_REP m3 $xrz 120.0 4 0.3
port_label GREP m3 70.9 132.0 5 0.3
port_label IB_PRE m3 [r35 1] 140.0 6 0.3
port_label IB_MF m2 [col xpmfd 1] 245.2 7 0.3
port_label VDDP m1 4.0 262.0 8 0.3
port_label VSSA m1 0.0 140.0 9 0.3

# net names on internal wires, for readable extraction
set named {IN GIN PZ VIN_REP GREP IB_PRE IB_MF VDDP VSSA}
foreach w $wires {
    lassign $w layer net x1 y1 x2 y2
    if {$net in $named} continue
    lappend named $net
    bx $x1 $y1 $x2 $y2
    label $net c $layer
}

# ---------------------------------------------------------------- checks
# shorts and gaps between different nets on metal2 to metal4
proc check_wires {} {
    set space {m2 0.14 m3 0.3 m4 0.3}
    set bad 0
    set items [lsort -real -index 2 $::wires]
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $items $i] la na ax1 ay1 ax2 ay2
        set s [dict get $space $la]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $items $j] lb nb bx1 by1 bx2 by2
            if {$bx1 >= $ax2 + 0.3} break
            if {$la ne $lb || $na eq $nb} continue
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx < $s && $dy < $s && ($dx < 0 || $dy < 0 || hypot($dx, $dy) < $s)} {
                puts "NET_CLASH $la $na/$nb at [format %.2f,%.2f [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]]"
                incr bad
            }
        }
    }
    return $bad
}
puts "NET_CLASH_TOTAL [check_wires]"

source ../../../layout/finish.tcl
