# ophwin_shaper layout
# Run from the work tree: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ophwin_shaper.tcl
#
# Devices sit in rows with a tap rail under each row. Every pin leaves on a metal2 stub:
# sources and drains down, gates up, into the channel between two rows, where each net
# has its own horizontal metal3 track. A net with tracks in more than one channel is
# joined by a vertical metal2 spine in the column at the left. Capacitor rows and the
# resistor band take part in the same scheme. Metal4 is used only by the MIM devices.

source layout/common.tcl

# ================================================================ helpers, all in um
proc hw {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# via1 with both metals upright, so that it fits a 0.23 um source or drain column
proc v1 {x y} {
    cbox $x $y 0.26
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc v2 {x y} { cbox $x $y 0.28; sky130::via2_draw }
proc v3 {x y} { cbox $x $y 0.32; sky130::via3_draw; rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }


# tap ring contacts and metal1; x1..y2 are the centrelines
proc ring {x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
    bx [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]; paint mcon
    bx [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]; paint mcon
    bx [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]; paint mcon
    bx [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]; paint mcon
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
    rect m1 [expr {$x2 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
    rect m1 [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

# horizontal tap strip from a to b on centreline y: p (p-tap) or n (n-tap)
proc tap {type a b y} {
    set d [expr {$type eq "p" ? "psd" : "nsd"}]
    set c [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $d $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    rect li $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    rect $c [expr {$a + 0.3}] [expr {$y - 0.085}] [expr {$b - 0.3}] [expr {$y + 0.085}]
    rect mcon [expr {$a + 0.3}] [expr {$y - 0.085}] [expr {$b - 0.3}] [expr {$y + 0.085}]
}


# ================================================================ devices
# A MOS item is {type inst w l nf D G S}: type n (nfet_01v8), p (pfet_01v8) or
# pl (pfet_01v8_lvt), w per finger. {gap X} adds space in a row.
array set model {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

set ydiff 0.9
set pitch 0.8
set gap_device 0.7

proc mos_halfwidth {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}] }

# draws (if draw) one MOS with its diffusion bottom at base + ydiff; returns its pins
proc mos {item xc base rails draw} {
    global model ydiff
    lassign $item type inst w l nf D G S
    set shift [expr {$type eq "n" ? 0.155 : 0.18}]
    set goff [expr {$type eq "n" ? 0.275 : 0.32}]
    set rail [expr {$type eq "n" ? [lindex $rails 0] : [lindex $rails 1]}]
    set yb [expr {$base + $ydiff}]
    set yg [expr {$yb + $w + $goff}]
    set ygv [expr {$yg + 0.5}]
    set step [expr {$l + 0.29}]
    set pins {}
    if {$draw} {
        device $inst $model($type) $xc [expr {$yb + $w / 2.0 + $shift}] w $w l $l nf $nf guard 0 topc 1 botc 0
        if {$nf > 1} {
            set half [expr {max($l / 2.0 - 0.02, 0.145)}]
            set x1 [expr {$xc - ($nf - 1) * $step / 2.0 - $half}]
            rect m1 $x1 [expr {$yg - 0.115}] [expr {2 * $xc - $x1}] [expr {$yg + 0.115}]
        }
        rect m1 [expr {$xc - 0.13}] [expr {$yg - 0.1}] [expr {$xc + 0.13}] $ygv
        v1 $xc $ygv
    }
    lappend pins [list $G $xc $ygv up]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $step}]
        set net [expr {$i % 2 ? $D : $S}]
        if {$net eq $rail} {
            if {$draw} { rect m1 [expr {$x - 0.115}] $base [expr {$x + 0.115}] [expr {$yb + 0.1}] }
        } else {
            if {$draw} { v1 $x [expr {$yb + 0.18}] }
            lappend pins [list $net $x [expr {$yb + 0.18}] down]
        }
    }
    return [list $pins [expr {$ygv + 0.18 - $base}]]
}

# ================================================================ rows
# A row is {kind name options items}. Kinds: mos, res, cap. Options: left (x of the row's
# first item), well (net of the n-well, VDDA unless given), rail (the rail net of a cap row),
# ring (outer or holder: where the VSSA rail ends on the left).

set xrow 0.0
set xvdd 0.0
array set ring_x {outer 0.0 holder 1.4}

# lays out a row with its rail centred on base; returns {pins top}, top relative to base
proc row_build {row base draw} {
    global xrow xvdd ring_x gap_device
    lassign $row kind name opts items
    set o [dict merge {left 0.0 well VDDA rail VSSA ring outer} $opts]
    set x [expr {$xrow + [dict get $o left]}]
    set pins {}
    set top 2.0
    set xvss $ring_x([dict get $o ring])
    switch $kind {
        mos {
            set well [dict get $o well]
            set rails [list VSSA $well]
            set nx1 {} ; set nx2 {} ; set px1 {} ; set px2 {}
            set last ""
            foreach item $items {
                if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
                lassign $item type inst w l nf
                if {$last ne "" && $last ne $type} {
                    set x [expr {$x + (($last eq "n" || $type eq "n") ? 3.0 : 1.2)}]
                } elseif {$last ne ""} {
                    set x [expr {$x + $gap_device}]
                }
                set hwid [mos_halfwidth $l $nf]
                set xc [expr {$x + $hwid}]
                lassign [mos $item $xc $base $rails $draw] p t
                set pins [concat $pins $p]
                set top [expr {max($top, $t)}]
                if {$type eq "n"} {
                    if {$nx1 eq ""} { set nx1 $x }
                    set nx2 [expr {$x + 2 * $hwid}]
                } else {
                    if {$px1 eq ""} { set px1 $x }
                    set px2 [expr {$x + 2 * $hwid}]
                }
                set x [expr {$x + 2 * $hwid}]
                set last $type
            }
            if {$draw && $nx1 ne ""} {
                tap p [expr {$nx1 - 0.3}] [expr {$nx2 + 0.3}] $base
                rect m1 $xvss [expr {$base - 0.2}] [expr {$nx2 + 0.3}] [expr {$base + 0.2}]
                lappend ::vss_rails $base
            }
            if {$draw && $px1 ne ""} {
                rect nwell [expr {$px1 - 0.6}] [expr {$base - 0.45}] [expr {$px2 + 0.6}] [expr {$base + $top + 0.2}]
                tap n [expr {$px1 - 0.3}] [expr {$px2 + 0.3}] $base
                if {$well eq "VDDA"} {
                    rect m1 [expr {$px1 - 0.3}] [expr {$base - 0.2}] $xvdd [expr {$base + 0.2}]
                    v1 $xvdd $base
                } else {
                    rect m1 [expr {$px1 - 0.6}] [expr {$base - 0.2}] [expr {$px2 + 0.3}] [expr {$base + 0.2}]
                    v1 [expr {$px1 - 0.6}] $base
                }
            }
            if {$px1 ne "" && $well ne "VDDA"} { lappend pins [list $well [expr {$px1 - 0.6}] $base down] }
            set right [expr {max([expr {$nx2 eq "" ? 0 : $nx2}], [expr {$px2 eq "" ? 0 : $px2}])}]
        }
        res {
            # arrays of res_high_po_0p35: {l nx chains}; a chain is {start end side fingers}
            # and runs from its first finger at side (top or bottom). Fingers in no chain
            # are dummies, tied to the rail.
            set right $x
            foreach array $items {
                lassign $array l nx chains
                set x [expr {$x + 0.9}]
                set xa [expr {$x + 0.83 * ($nx - 1) / 2.0}]
                set yc [expr {$base + 0.7 + $l / 2.0 + 2.05}]
                set ypad(bottom) [expr {$yc - $l / 2.0 - 0.9975}]
                set ypad(top) [expr {$yc + $l / 2.0 + 0.9975}]
                set padh 1.0525
                set top [expr {max($top, $ypad(top) + $padh + 0.4 - $base)}]
                if {$draw} { device xr_$name$x sky130_fd_pr__res_high_po_0p35 $xa $yc w 0.35 l $l nx $nx guard 0 }
                set used {}
                foreach chain $chains {
                    lassign $chain start end side fingers
                    set other [expr {$side eq "top" ? "bottom" : "top"}]
                    set f0 [lindex $fingers 0]
                    if {$draw} { v1 [expr {$x + 0.83 * $f0}] $ypad($side) }
                    lappend pins [list $start [expr {$x + 0.83 * $f0}] $ypad($side) [expr {$side eq "top" ? "up" : "down"}]]
                    set s $other
                    for {set i 1} {$i < [llength $fingers]} {incr i} {
                        set fa [lindex $fingers [expr {$i - 1}]]
                        set fb [lindex $fingers $i]
                        set xa1 [expr {$x + 0.83 * $fa}]
                        set xb1 [expr {$x + 0.83 * $fb}]
                        if {$draw} {
                            if {abs($fb - $fa) == 1} {
                                rect m1 [expr {min($xa1, $xb1) - 0.125}] [expr {$ypad($s) - $padh}] [expr {max($xa1, $xb1) + 0.125}] [expr {$ypad($s) + $padh}]
                            } else {
                                v1 $xa1 $ypad($s)
                                v1 $xb1 $ypad($s)
                                hw m2 $ypad($s) $xa1 $xb1 0.26
                            }
                        }
                        set s [expr {$s eq "top" ? "bottom" : "top"}]
                    }
                    set fl [lindex $fingers end]
                    set s [expr {[llength $fingers] % 2 ? $other : $side}]
                    if {$draw} { v1 [expr {$x + 0.83 * $fl}] $ypad($s) }
                    lappend pins [list $end [expr {$x + 0.83 * $fl}] $ypad($s) [expr {$s eq "top" ? "up" : "down"}]]
                    set used [concat $used $fingers]
                }
                for {set f 0} {$f < $nx} {incr f} {
                    if {$f in $used} continue
                    set xf [expr {$x + 0.83 * $f}]
                    set xbar [expr {$f == 0 ? $xf - 0.55 : $xf + 0.55}]
                    if {$draw} {
                        rect m1 [expr {$xf - 0.125}] $base [expr {$xf + 0.125}] [expr {$ypad(bottom)}]
                        rect m1 [expr {$xbar - 0.125}] $base [expr {$xbar + 0.125}] [expr {$ypad(top) + $padh}]
                        rect m1 $xf [expr {$ypad(top) - $padh}] $xbar [expr {$ypad(top) + $padh}]
                    }
                }
                set x [expr {$x + 0.83 * ($nx - 1) + 0.9 + 2.0}]
                set right $x
            }
            if {$draw} {
                tap p [expr {$xrow - 0.3}] $right $base
                rect m1 $xvss [expr {$base - 0.2}] $right [expr {$base + 0.2}]
                lappend ::vss_rails $base
            }
        }
        cap {
            # MIM items: {inst w top bottom topdirs topdx bottomdir}; the top plate leaves
            # up, down or both at topdx from the unit's centre, the bottom plate leaves down
            # unless asked otherwise
            set rail [dict get $o rail]
            foreach item $items {
                if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
                lassign $item inst w tnet bnet tdirs tdx bdir
                if {$tdirs eq ""} { set tdirs up }
                if {$tdx eq ""} { set tdx 0.0 }
                if {$bdir eq ""} { set bdir down }
                set cx [expr {$x + $w / 2.0 + 0.93}]
                set cy [expr {$base + 2.8 + $w / 2.0}]
                set xt [expr {$cx - 0.73 + $tdx}]
                set xb [expr {$cx + $w / 4.0}]
                set yup [expr {$cy + $w / 2.0 + 1.75}]
                set ydn [expr {$base + 0.65}]
                if {$draw} {
                    device $inst sky130_fd_pr__cap_mim_m3_1 $cx $cy w $w l $w nx 1 ny 1
                    if {$bdir eq "up"} {
                        rect m3 [expr {$xb - 0.3}] [expr {$cy + $w / 2.0}] [expr {$xb + 0.3}] $yup
                        v2 $xb $yup
                    } else {
                        rect m3 [expr {$xb - 0.3}] $ydn [expr {$xb + 0.3}] [expr {$cy - $w / 2.0}]
                        v2 $xb $ydn
                    }
                    if {$bnet eq $rail} {
                        vw m2 $xb $ydn $base
                        v1 $xb $base
                    }
                }
                if {$bnet ne $rail} { lappend pins [list $bnet $xb [expr {$bdir eq "up" ? $yup : $ydn}] $bdir] }
                foreach dir $tdirs {
                    set yv [expr {$dir eq "up" ? $yup : $ydn}]
                    if {$draw} {
                        set yin [expr {$dir eq "up" ? $cy + $w / 2.0 - 0.6 : $cy - $w / 2.0 + 0.6}]
                        rect m4 [expr {$xt - 0.3}] $yin [expr {$xt + 0.3}] $yv
                        v3 $xt $yv
                        v2 $xt $yv
                    }
                    lappend pins [list $tnet $xt $yv $dir]
                }
                set top [expr {max($top, $yup + 0.5 - $base)}]
                set x [expr {$x + $w + 1.86 + 3.0}]
            }
            set right $x
            if {$draw} {
                if {$rail eq "VDDA"} {
                    rect m1 $xrow [expr {$base - 0.2}] $xvdd [expr {$base + 0.2}]
                    v1 $xvdd $base
                } else {
                    rect m1 $xvss [expr {$base - 0.2}] $right [expr {$base + 0.2}]
                    lappend ::vss_rails $base
                }
            }
        }
    }
    return [list $pins $top $right]
}

# ================================================================ amplifier rows
# One amplifier in three rows: pMOS loads and output source, nMOS mirror and output
# device, and the input pair interdigitated ABBA in units of W = 8 beside its tail.
proc amp_rows {p k1 k2 inp inn out} {
    set n1 ${p}_n1
    set rows {}
    lappend rows [list mos ${p}_load {} [list \
        [list pl x${p}p1 4 2 $k1 ${p}_d1 ${p}_d1 VDDA] \
        [list pl x${p}p2 4 2 $k1 ${p}_d2 ${p}_d2 VDDA] \
        [list pl x${p}p3 4 2 $k1 ${p}_x ${p}_d1 VDDA] \
        [list pl x${p}p4 4 2 $k1 $n1 ${p}_d2 VDDA] \
        [list pl x${p}m7 8 2 $k2 $out IB_SHP VDDA]]]
    lappend rows [list mos ${p}_mirror {} [list \
        [list n x${p}n3 2 2 $k1 ${p}_x ${p}_x VSSA] \
        [list n x${p}n4 2 2 $k1 $n1 ${p}_x VSSA] \
        [list n x${p}m6 8 2 $k2 $out $n1 VSSA]]]
    set pair [list [list n x${p}mt 4 2 $k1 ${p}_tail vbn VSSA]]
    for {set i 0} {$i < $k1} {incr i} {
        set a [list n x${p}m1_$i 8 1 1 ${p}_d1 $inp ${p}_tail]
        set b [list n x${p}m2_$i 8 1 1 ${p}_d2 $inn ${p}_tail]
        if {$i % 2 == 0} { lappend pair $a $b } else { lappend pair $b $a }
    }
    lappend rows [list mos ${p}_pair {} $pair]
    return $rows
}

# ================================================================ floorplan, top to bottom

# amplifiers
set rows {}
set rows [concat $rows [amp_rows a2b 2 2 vrefb G2B OUT]]
set rows [concat $rows [amp_rows a2a 2 1 VIN_REP G2A out2a]]
set rows [concat $rows [amp_rows a1 8 1 VIN_REP G1 out1]]

# Compensation capacitors face the zero resistors below them, and the stage capacitors
# face the stage resistors above them, so that each pair meets on one track.
lappend rows [list cap caps_cc {} {
    {xa1cc 28 a1_z out1 down 0.0 down} {xa2acc 18 a2a_z out2a down 0.0 down} {xa2bcc 22.2 a2b_z OUT down 0.0 down}}]

# resistor band: stage 1, stage 2a input and feedback, reference divider with the
# stage 2b units it copies, zero resistors
proc range {a b} { set r {}; for {set i $a} {$i <= $b} {incr i} { lappend r $i }; return $r }
lappend rows [list res resistors {} [list \
    [list 100 12 [list [list SUM out1 bottom [range 1 10]]]] \
    [list 97 4 [list [list out1 N2A bottom [range 1 2]]]] \
    [list 100 10 [list [list N2A out2a bottom [range 1 8]]]] \
    [list 93 8 [list [list VIN_REP vrefb top {1 2 5 6}] [list out2a N2B bottom {3 4}]]] \
    [list 95 26 [list [list vrefb vblb top [concat [range 1 8] [range 17 24]]] [list N2B OUT bottom [range 9 16]]]] \
    [list 20 3 [list [list a1_z a1_n1 top 1]]] \
    [list 45 3 [list [list a2a_z a2a_n1 top 1]]] \
    [list 25 3 [list [list a2b_z a2b_n1 top 1]]]]]
lappend rows [list cap caps_stage {} {
    {xc1 13 SUM out1 up 0.0 up} {xc2a 13 N2A out2a up 0.0 up} {xc2b 13 N2B OUT up 0.0 up}}]

# bias and baseline follower; XB1 and XB2 sit in a well of their own on bt
lappend rows [list mos bias_p {} {
    {pl xpb 5 2 4 IB_SHP IB_SHP VDDA} {pl xpbn 4 2 1 vbn IB_SHP VDDA} {pl xbt 4 2 1 bt IB_SHP VDDA}}]
lappend rows [list mos follower_p {well bt left 2.0} {
    {pl xb1 4 2 1 bd1 VBL bt} {pl xb2 4 2 1 vblb vblb bt}}]
lappend rows [list mos bias_n {} {
    {n xnbn 4 2 1 vbn vbn VSSA} {n xbn1 2 2 1 bd1 bd1 VSSA} {n xbn2 2 2 1 vblb bd1 VSSA}}]
set nupper [llength $rows]

# ---------------------------------------------------------------- holder
# Everything from here on sits inside the holder's own ring. The hold node is the top
# plate of XCH: the devices that drive it sit in the row above XCH and the gates it
# drives in the row below, so hold runs on two short metal3 tracks joined through the
# plate and has no spine. The row below XCH sits in a VDDP well, which XCH's bottom plate
# shares. The detector and time-out logic is kept at the bottom.
set holder {
    {mos restore_pair {ring holder} {
        {pl xpf 2 2 1 ft IB_SHP VDDA}
        {pl xf1_0 4 8 1 z SENSE ft} {pl xf2_0 4 8 1 fd VBL ft} {pl xf2_1 4 8 1 fd VBL ft} {pl xf1_1 4 8 1 z SENSE ft}
        {gap 1.0}
        {pl xdt 1 2 1 dt IB_SHP VDDA}
        {pl xd1a 4 2 1 dd SENSE dt} {pl xd2a 4 2 1 dq VBL dt} {pl xd1b 4 2 1 dd SENSE dt}
        {pl xd2b 4 2 1 dq VBL dt} {pl xd1c 4 2 1 dd SENSE dt} {pl xd2c 4 2 1 dq VBL dt}
        {pl xd1d 4 2 1 dd SENSE dt}}}
    {mos restore_mirror {ring holder} {
        {n xfd_0 4 10 1 fd fd VSSA} {n xfm_0 4 10 1 z fd VSSA} {n xfm_1 4 10 1 z fd VSSA} {n xfd_1 4 10 1 fd fd VSSA}
        {n xdm1 4 4 1 dd dd VSSA} {n xdm2 4 4 1 dq dd VSSA}
        {n xnd 0.42 0.5 1 z z VSSA} {n xnm 0.42 4 1 pd z VSSA}}}
    {mos holder_p {ring holder} {
        {p xpn 2 4 1 pn pn VDDA} {p xpr 1.4 4 1 nr pn VDDA}
        {p xpd 0.42 0.5 1 pd pd VDDA} {p xps 5 1 4 ps ps VDDA}
        {p xpt1 0.42 10 1 pt1 ps VDDA} {p xpt2 0.42 10 1 pt ps pt1} {p xpt3 0.42 10 1 pt3 ps pt} {p xpt4 0.42 10 1 dn ps pt3}
        {p xct 0.42 4 1 ct pn VDDA}}}
    {mos holder_n {ring holder} {
        {n xnn 0.5 5 1 pn vbn VSSA} {n xnr 1.4 4 1 nr nr VSSA} {n xns1 0.42 5 1 ps nr ns1} {n xns2 0.42 5 1 ns1 nr ns2} {n xns3 0.42 5 1 ns2 nr ns3} {n xns4 0.42 5 1 ns3 nr VSSA}
        {n xkp 1 20 1 pd dn VSSA} {n xdn1 1 20 1 dn dn VSSA}}}
    {mos hold_drive {ring holder left 30.0} {
        {n xdn2 1 20 1 hold dn VSSA} {n xsr 0.42 0.15 1 hold ready sc} {p xpm 0.42 12 1 hold pd VDDA}}}
    {cap hold_cap {ring holder} {
        {xch 70.6 hold VDDP {up down} 0.0}}}
    {mos hold_gates {ring holder left 2.0 well VDDP} {
        {p xmh1 0.42 10 1 mh1 hold VDDP} {p xmh2 0.42 10 1 mh hold mh1} {gap 2.5} {p xmh3 0.42 10 1 mh3 hold mh} {p xmh4 0.42 10 1 SUM hold mh3}
        {p xca 2 2 1 VSSA hold ct} {p xcb 2 2 1 cm hr ct}
        {p xhr1 0.42 10 1 hr1 hr VDDP} {p xhr2 0.42 10 1 hr2 hr hr1} {p xhr3 0.42 10 1 hr3 hr hr2} {p xhr4 0.42 10 1 hr hr hr3}}}
    {mos floor {ring holder} {
        {n xmk1 0.42 5 1 SUM nr mk1} {n xmk2 0.42 5 1 mk1 nr mk2} {n xmk3 0.42 5 1 mk2 nr mk3} {n xmk4 0.42 5 1 mk3 nr VSSA} {n xhn 2.1 4 1 hr nr VSSA} {n xcm1 0.42 4 1 cm cm VSSA} {n xcm2 0.42 4 1 sa cm VSSA}}}
    {mos timeout {ring holder} {
        {n xss 0.42 0.15 1 sc busy sa}
        {n xdc 1 0.5 1 quiet dq VSSA} {n xtr 0.42 0.15 1 late quiet VSSA}
        {n xin1 0.42 1 1 lateb late VSSA} {n xin2 0.42 0.15 1 ready lateb VSSA} {n xin3 0.42 0.15 1 busy quiet VSSA}
        {pl xdl 0.5 2 1 quiet IB_SHP VDDA}
        {p xip1 0.42 1 1 lateb late VDDA} {p xip2 0.84 0.15 1 ready lateb VDDA} {p xip3 0.84 0.15 1 busy quiet VDDA}
        {p xtc1 0.42 10 1 tc pn VDDA} {p xtc2 0.42 10 1 late pn tc}}}
    {cap timeout_cap {ring holder} {
        {xcto 26 late VSSA}}}
}
set rows [concat $rows $holder]
set nospine {hold}
set sensitive {SUM G1 N2A G2A N2B G2B hold}
set ports {SUM G1 N2A G2A N2B G2B SENSE VIN_REP VBL OUT IB_SHP VDDP VDDA VSSA}

# ================================================================ measure
set nrows [llength $rows]
set xrow 0.0
set widest 0.0
for {set k 0} {$k < $nrows} {incr k} {
    lassign [row_build [lindex $rows $k] 0.0 0] pins($k) row_top($k) right
    set widest [expr {max($widest, $right)}]
}

# nets of each channel: channel k is under row k, channel -1 above row 0
proc chan_nets {k} {
    global pins nrows
    set upper {} ; set lower {}
    if {$k >= 0} { foreach p $pins($k) { if {[lindex $p 3] eq "down" && [lindex $p 0] ni $upper} { lappend upper [lindex $p 0] } } }
    if {$k + 1 < $nrows} { foreach p $pins([expr {$k + 1}]) { if {[lindex $p 3] eq "up" && [lindex $p 0] ni $lower} { lappend lower [lindex $p 0] } } }
    return [list $upper $lower]
}

# Nets met from both sides share one track in the middle of the channel, unless a stub
# from above and a stub from below would overlap; such a net gets a track on each side.
proc chan_tracks {k} {
    global pins nrows
    lassign [chan_nets $k] upper lower
    set shared {}
    foreach n $upper { if {$n in $lower} { lappend shared $n } }
    set changed 1
    while {$changed} {
        set changed 0
        set order $shared
        for {set i 0} {$i < [llength $order]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $order]} {incr j} {
                # order(i) lies above order(j): stubs from above to j and from below to i overlap
                set ni [lindex $order $i] ; set nj [lindex $order $j]
                foreach pa $pins($k) {
                    if {[lindex $pa 0] ne $nj || [lindex $pa 3] ne "down"} continue
                    foreach pb $pins([expr {$k + 1}]) {
                        if {[lindex $pb 0] ne $ni || [lindex $pb 3] ne "up"} continue
                        if {abs([lindex $pa 1] - [lindex $pb 1]) < 0.6 && !$changed} {
                            set shared [lsearch -all -inline -not -exact $shared $nj]
                            set changed 1
                        }
                    }
                }
            }
        }
    }
    set list {}
    foreach n $upper { if {$n ni $shared} { lappend list [list $n down] } }
    foreach n $shared { lappend list [list $n both] }
    foreach n $lower { if {$n ni $shared} { lappend list [list $n up] } }

    # a sensitive net keeps an empty slot on each side, also towards the rows
    global sensitive
    set tracks {}
    foreach t $list {
        set quiet [expr {[lindex $t 0] in $sensitive}]
        if {$quiet && [lindex $tracks end 0] ne "-"} { lappend tracks {- blank} }
        lappend tracks $t
        if {$quiet} { lappend tracks {- blank} }
    }
    return $tracks
}

# ================================================================ vertical plan
# y runs downward from 0 here and is shifted up at the end
set ringgap 2.6
set y -1.5
set tracks(-1) [chan_tracks -1]
set i 0
foreach t $tracks(-1) { set ty(-1,$i) [expr {$y - 0.5 - $i * $pitch}]; incr i }
set y [expr {$y - 0.5 - [llength $tracks(-1)] * $pitch}]
for {set k 0} {$k < $nrows} {incr k} {
    set base($k) [expr {$y - 0.5 - $row_top($k)}]
    set y [expr {$base($k) - 0.5}]
    set tracks($k) [chan_tracks $k]
    set i 0
    foreach t $tracks($k) {
        if {$k == $nupper - 1 && [lindex $t 1] ni {down blank} && ![info exists yring_top]} {
            set yring_top [expr {$y - 0.5 - $i * $pitch - $ringgap / 2.0 + 0.4}]
            set y [expr {$y - $ringgap}]
        }
        set ty($k,$i) [expr {$y - 0.5 - $i * $pitch}]
        incr i
    }
    set y [expr {$y - 0.5 - [llength $tracks($k)] * $pitch}]
    if {$k == $nupper - 1 && ![info exists yring_top]} {
        set yring_top [expr {$y - $ringgap / 2.0}]
        set y [expr {$y - $ringgap}]
    }
}
set yring_bottom [expr {$y - 0.5}]
set ybottom [expr {$y - 2.0}]

# spines: every net with tracks in two channels, and every port, gets one; lanes are
# shared by spines whose spans do not overlap; a sensitive spine keeps both neighbouring
# lanes along its span for VSSA shields
set spine_nets {}
for {set k -1} {$k < $nrows} {incr k} {
    set i 0
    foreach t $tracks($k) {
        set n [lindex $t 0]
        if {$n ne "-"} { lappend span($n) $ty($k,$i) }
        incr i
    }
}
foreach n [array names span] {
    if {$n in $nospine || $n in {VDDA VSSA}} continue
    if {[llength $span($n)] > 1 || $n in $ports} { lappend spine_nets $n }
}
if {[info exists span(VDDA)]} { error "VDDA has tracks: tie it on a rail" }
if {[info exists span(VSSA)] && [tcl::mathfunc::max {*}$span(VSSA)] > $yring_top} { error "VSSA track outside the holder" }
# Sensitive spines go first, into the outer lanes beside the VSSA rings, and away from
# the bottom plate of XCH.
set spine_nets [lsort -command {apply {{a b} {
    global span sensitive
    set qa [expr {$a in $sensitive}]
    set qb [expr {$b in $sensitive}]
    if {$qa != $qb} { return [expr {$qa ? -1 : 1}] }
    expr {[tcl::mathfunc::max {*}$span($a)] < [tcl::mathfunc::max {*}$span($b)] ? 1 : -1}
}}} $spine_nets]
proc lane_free {j lo hi quiet} {
    global used
    foreach dj {-1 0 1} {
        set jj [expr {$j + $dj}]
        if {![info exists used($jj)]} continue
        set margin [expr {$dj == 0 ? 1.0 : 2.0}]
        foreach iv $used($jj) {
            lassign $iv a b q
            if {$dj != 0 && !$quiet && !$q} continue
            if {$a < $hi + $margin && $lo < $b + $margin} { return 0 }
        }
    }
    return 1
}
set nlanes 0
foreach n $spine_nets {
    set hi [expr {[tcl::mathfunc::max {*}$span($n)] + ($n in $ports ? 1.5 : 0)}]
    set lo [tcl::mathfunc::min {*}$span($n)]
    set quiet [expr {$n in $sensitive}]
    for {set j 0} {![lane_free $j $lo $hi $quiet]} {incr j} {}
    set lane($n) $j
    lappend used($j) [list $lo $hi $quiet]
    set nlanes [expr {max($nlanes, $j + 1)}]
}
set xspine0 3.2
set lane_pitch 0.7
set xrow [expr {$xspine0 + $nlanes * $lane_pitch + 1.5}]
set xvdd [expr {$xrow + $widest + 1.5}]
set W [expr {$xvdd + 3.0}]
set H [expr {-$ybottom}]
puts "PLAN rows $nrows lanes $nlanes width $W height $H holder ring top [expr {$yring_top + $H}]"

# ================================================================ draw
set top ophwin_shaper
start_cell $top

set dy $H
set vss_rails {}
for {set k 0} {$k < $nrows} {incr k} {
    lassign [row_build [lindex $rows $k] [expr {$base($k) + $dy}] 1] p
    set pins($k) $p
}

# stubs, tracks and spines
proc xspine {n} { global xspine0 lane lane_pitch; return [expr {$xspine0 + $lane($n) * $lane_pitch}] }
for {set k -1} {$k < $nrows} {incr k} {
    set i 0
    foreach t $tracks($k) {
        lassign $t n side
        if {$n eq "-"} { incr i; continue }
        set y [expr {$ty($k,$i) + $dy}]
        set xs {}
        if {$side ne "up" && $k >= 0} {
            foreach p $pins($k) {
                if {[lindex $p 0] eq $n && [lindex $p 3] eq "down"} {
                    lassign $p - x yp
                    vw m2 $x $yp $y
                    v2 $x $y
                    lappend xs $x
                }
            }
        }
        if {$side ne "down" && $k + 1 < $nrows} {
            foreach p $pins([expr {$k + 1}]) {
                if {[lindex $p 0] eq $n && [lindex $p 3] eq "up"} {
                    lassign $p - x yp
                    vw m2 $x $yp $y
                    v2 $x $y
                    lappend xs $x
                }
            }
        }
        if {[info exists lane($n)]} {
            set x [xspine $n]
            v2 $x $y
            lappend xs $x
        }
        # a pMOS terminal on VSSA runs on its track to the holder ring
        if {$n eq "VSSA"} {
            set x $ring_x(holder)
            v2 $x $y
            v1 $x $y
            lappend xs $x
        }
        hw m3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set xend($k,$i) [tcl::mathfunc::max {*}$xs]
        incr i
    }
}

# VSSA shields: a metal2 lane on each side of every sensitive spine, tied at each VSSA
# rail it crosses, and a metal3 track in each empty slot beside a sensitive track
proc xshield {n} { return [expr {[xspine $n] + 0.7}] }
lappend vss_rails [expr {$yring_top + $dy}] [expr {$yring_bottom + $dy}]
# a shield that crosses no rail is stretched to the nearest one if its lanes are free
# there, and left out otherwise
proc lanes_clear {j lo hi} {
    global used dy
    foreach jj [list [expr {$j - 1}] [expr {$j + 1}]] {
        if {![info exists used($jj)]} continue
        foreach iv $used($jj) {
            lassign $iv a b
            if {$a + $dy < $hi + 0.6 && $lo < $b + $dy + 0.6} { return 0 }
        }
    }
    return 1
}
foreach n $spine_nets {
    if {$n ni $sensitive} continue
    set hi [expr {[tcl::mathfunc::max {*}$span($n)] + $dy + ($n in $ports ? 1.5 : 0) + 0.9}]
    set lo [expr {[tcl::mathfunc::min {*}$span($n)] + $dy - 0.9}]
    set ties [lmap y $vss_rails { expr {$y > $lo + 0.3 && $y < $hi - 0.3 ? $y : [continue]} }]
    if {![llength $ties]} {
        set near [lindex [lsort -real -command {apply {{a b} {
            upvar 1 lo lo hi hi
            set da [expr {min(abs($a - $lo), abs($a - $hi))}]
            set db [expr {min(abs($b - $lo), abs($b - $hi))}]
            expr {$da < $db ? -1 : $da > $db ? 1 : 0}
        }}} $vss_rails] 0]
        set lo2 [expr {min($lo, $near - 0.5)}]
        set hi2 [expr {max($hi, $near + 0.5)}]
        if {![lanes_clear $lane($n) $lo2 $hi2]} { set shielded($n) 0; continue }
        set lo $lo2 ; set hi $hi2 ; set ties [list $near]
    }
    set shielded($n) 1
    foreach x [list [expr {[xspine $n] - 0.7}] [xshield $n]] {
        vw m2 $x $lo $hi 0.28
        foreach y $ties { v1 $x $y }
    }
}
for {set k -1} {$k < $nrows} {incr k} {
    set count [llength $tracks($k)]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $tracks($k) $i 0] ne "-"} continue
        set x0 "" ; set x1 ""
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set n [lindex $tracks($k) $j 0]
            if {$j < 0 || $j >= $count || $n ni $sensitive || ![info exists shielded($n)] || !$shielded($n)} continue
            if {$x0 eq ""} { set x0 [xshield $n] }
            set x1 [expr {max($xend($k,$j), $x1 eq "" ? 0 : $x1)}]
        }
        if {$x0 eq ""} continue
        set y [expr {$ty($k,$i) + $dy}]
        hw m3 $y [expr {$x0 - 0.2}] [expr {$x1 + 0.5}]
        v2 $x0 $y
    }
}
foreach n $spine_nets {
    set hi [expr {[tcl::mathfunc::max {*}$span($n)] + $dy + ($n in $ports ? 1.5 : 0)}]
    set lo [expr {[tcl::mathfunc::min {*}$span($n)] + $dy}]
    vw m2 [xspine $n] $lo $hi 0.28
}

# VDDA strap, rings
vw m2 $xvdd [expr {$ybottom + $dy + 1.0}] [expr {$H - 1.0}] 1.0
ring 0 0 $W $H
ring $ring_x(holder) [expr {$yring_bottom + $dy}] [expr {$W - 1.4}] [expr {$yring_top + $dy}]
rect m1 0 [expr {$yring_top + $dy - 0.2}] $ring_x(holder) [expr {$yring_top + $dy + 0.2}]

# ---------------------------------------------------------------- ports, in schematic order
set index 1
foreach n $ports {
    if {$n eq "VDDA"} {
        port_label VDDA m2 $xvdd [expr {$H - 1.5}] $index
    } elseif {$n eq "VSSA"} {
        port_label VSSA m1 0 [expr {$H / 2.0}] $index
    } else {
        port_label $n m2 [xspine $n] [expr {[tcl::mathfunc::max {*}$span($n)] + $dy + 1.3}] $index
    }
    incr index
}

source ../../../layout/finish.tcl
