# Helpers shared by the layout scripts in this folder; all coordinates in um.
# Each script sources this file first and finish.tcl last.

proc um {v} { return [format %.3fum $v] }
proc bx {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    bx $x1 $y1 $x2 $y2
    paint $layer
}
proc cbox {x y s} { set h [expr {$s / 2.0}]; bx [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# place a kit device with its own origin (its centre) at x y
proc device {inst gencell x y args} {
    set name [magic::gencell_makecell sky130::$gencell {*}$args]
    bx $x $y $x $y
    getcell $name child 0 0 parent [um $x] [um $y]
    identify $inst
    return $name
}

# a port: a square of side s on layer, labelled and numbered in schematic order
proc port_label {name layer x y index {s 0.26}} {
    cbox $x $y $s
    paint $layer
    label $name c $layer
    port make $index
}

# Start the cell top in an empty folder build/layout/top, because 'load' would
# otherwise read the last run's cell. Run from the work tree.
proc start_cell {top} {
    file delete -force build/layout/$top
    file mkdir build/layout/$top
    cd build/layout/$top
    drc off
    snap internal
    load ${top}_parts
    box 0 0 0 0
}
