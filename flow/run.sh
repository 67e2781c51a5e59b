#!/usr/bin/env bash
# Spemux sequencer flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# Prepare the run folder
run_dir=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
design=ihp-sg13g2/spemux_sequencer
for part in logs objects reports results; do
    rm -rf "${run_dir:?}/$part/$design"
done
results=$run_dir/results/$design/base
reports=$run_dir/reports/$design/base
logs=$run_dir/logs/$design/base

# Run the stock flow on two cores
echo "flow: OpenROAD flow in $run_dir, log in $run_dir/flow.log"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run_dir" NUM_CORES=2 2>&1 \
        | tee "$run_dir/flow.log" | sed -u -n 's/^Running \(.*\), stage \(.*\)/flow: stage \2 (\1)/p'; then
    echo "flow: the OpenROAD flow failed, see $run_dir/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.spef; do
    [[ -s $results/$file ]] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# Time one corner at a time
# Each corner's Liberty is loaded alone with the committed SDC and the flow's
# own extraction of the routed block (6_final.spef), which has one nominal RC
# set for every corner.
cat > "$run_dir/timing.tcl" <<'EOF'
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Refuse an incomplete constraint set
if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked points" }

# Report the worst paths
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
    > $::env(TIMING_REPORT)
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} { error "no constrained path was found" }
puts [format "timing: setup %.4f" $setup]
puts [format "timing: hold %.4f" $hold]

# Note slew, capacitance and fanout beyond their limits
set electrical $::env(TIMING_REPORT).electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators > $electrical
set file [open $electrical]
puts "timing: electrical violations [regexp -all {VIOLATED} [read $file]]"
close $file

# Count the cells, leaving out fill
set count 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER" || [string match {sg13g2_fill_*} [$master getName]]} continue
    incr count
}
puts "timing: cells $count"
EOF

setup=""
hold=""
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing the $corner corner"
    output=$(TIMING_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/$lib TIMING_RESULTS=$results \
        TIMING_SDC=$root/flow/spemux_sequencer.sdc TIMING_REPORT=$run_dir/timing_$corner.rpt \
        openroad -exit -no_init -no_splash -threads 2 "$run_dir/timing.tcl" 2>&1 \
        | tee "$run_dir/timing_$corner.log") || {
        echo "flow: timing at the $corner corner failed, see $run_dir/timing_$corner.log" >&2
        exit 1
    }
    if grep -q 'not found\|no valid objects' <<< "$output"; then
        echo "flow: the SDC names an object that the routed block lacks, see $run_dir/timing_$corner.log" >&2
        exit 1
    fi
    corner_setup=$(sed -n 's/^timing: setup //p' <<< "$output")
    corner_hold=$(sed -n 's/^timing: hold //p' <<< "$output")
    cells=$(sed -n 's/^timing: cells //p' <<< "$output")
    [[ -n $corner_setup && -n $corner_hold && -n $cells ]] || {
        echo "flow: no slack or cell count in $run_dir/timing_$corner.log" >&2
        exit 1
    }
    grep '^timing: electrical' <<< "$output" | sed "s/^timing:/flow: $corner,/"
    echo "flow: $corner setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done

# Read routing and antenna violations from the flow's reports
# The last entry of a metric is the final one.
metric() {
    sed -n "s/^[[:space:]]*\"$1\":[[:space:]]*\([0-9][0-9]*\),\{0,1\}$/\1/p" "$logs/5_2_route.json" | tail -n 1
}
for file in "$logs/5_2_route.json" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
    [[ -f $file ]] || { echo "flow: $file is missing" >&2; exit 1; }
done
drc=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)
[[ -n $drc && -n $antenna ]] || { echo "flow: no violation counts in $logs/5_2_route.json" >&2; exit 1; }
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
if (( listed > drc )); then drc=$listed; fi
echo "flow: $drc routing and $antenna antenna violations"

# Print the figures
# The cell count leaves out fill only. Clock tree, port and hold buffers and
# the tie cell are counted, and the kit has no tap cells.
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc + antenna ))"
echo "cells = $cells"
