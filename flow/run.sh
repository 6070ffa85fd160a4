#!/usr/bin/env bash
# Stock OpenROAD flow of the channel logic on sky130hd, then its timing one corner at a time.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
# Two threads route this block in 152 s and 185 s of CPU, eight in 134 s and 267 s.
cores=${NUM_CORES:-2}
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/ophwin_logic/base
reports=$work/reports/sky130hd/ophwin_logic/base
logs=$work/logs/sky130hd/ophwin_logic/base

# Yosys's ABC stalls on a long TMPDIR.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        OPHWIN_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow failed; see $work/flow.log" >&2
    exit 1
fi
cpu=$(cat "$logs"/*.log | sed -nE 's/.*CPU time: user ([0-9.]+) sys ([0-9.]+).*/\1 \2/p' |
    awk '{ total += $1 + $2 } END { printf "%.0f", total }')
echo "flow finished in $(( $(date +%s) - start )) s and $cpu s of CPU with $cores threads, in $work"

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
    [ -s "$file" ] || { echo "the flow left no $file" >&2; exit 1; }
done
[ -e "$reports/5_route_drc.rpt" ] || { echo "the router left no report" >&2; exit 1; }

# timing, one corner a session
# The routed netlist is read with one library, the flow's own OpenRCX extraction and the
# SDC as committed, so the derate printed is the one the timer applied.
cat > "$work/timing.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

write_sdc $::env(WORK)/$::env(CORNER).sdc
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "worst setup [sta::worst_slack_cmd max]"
puts "worst hold [sta::worst_slack_cmd min]"
puts "setup checks clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
puts "cells $cells die [ord::get_die_area]"
EOF

for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/timing_$corner.log
    CORNER=$corner CORNER_LIB=$lib RESULTS=$results ROOT=$root WORK=$work \
        openroad -no_init -exit "$work/timing.tcl" > "$log" 2>&1 || {
        echo "timing at $corner failed; see $log" >&2
        exit 1
    }
done
awk '$1 == "cells" { printf "cells: %d placed, die %.1f um by %.1f um\n", $2, $6 - $4, $7 - $5 }' "$work/timing_slow.log"
(cd "$root" && python3 -m ophwin.flow_figures "$work")
