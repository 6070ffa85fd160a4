# Tail of every layout script in this folder, sourced once the cell is drawn.
# It runs Magic's full DRC on the top cell and prints DRC_TOTAL (which the Makefile
# reports), then writes a flattened GDS into build/gds. It expects $top to name the
# cell and the working directory to be build/layout/$top.

select top cell
drc on
drc euclidean on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "DRC_TOTAL $count"
if {$count > 0} {
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes])"
        foreach b [lrange $boxes 0 3] { puts "   at [lmap v $b {expr {$v * 0.005}}]" }
    }
}

# Write a flattened copy: from a hierarchy, Magic 8.3.629 leaves the poly resistor
# implant (86/20) out of the resistor cells, which then read back as res_generic_po.
flatten $top
load $top
file mkdir ../../gds
writeall force
gds write ../../gds/$top.gds
quit -noprompt
