#!/usr/bin/env bash
# Spemux sequencer flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# Read the slot count, 8 or 16
# The count reaches the flow, the SDC and the timing script through the
# environment, and each count has its own default run folder.
slots=8
if [[ ${1:-} == --slots ]]; then
    slots=${2:?--slots needs a count}
    shift 2
fi
if [[ $slots != 8 && $slots != 16 ]]; then
    echo "flow: the sequencer has 8 or 16 slots, not $slots" >&2
    exit 1
fi
export SEQUENCER_SLOTS=$slots
label=""
default_dir=build/flow
if (( slots != 8 )); then
    label=" of the $slots-slot sequencer"
    default_dir=build/flow$slots
fi

# Prepare the run folder
run_dir=${1:-${SIGNOFF_DIR:-$default_dir}}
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
echo "flow: OpenROAD flow$label in $run_dir, log in $run_dir/flow.log"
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
# set for every corner. The worst of each figure over the corners is kept.
declare -A worst
figures=(setup hold gating_setup gating_hold clear_setup clear_hold)
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing the $corner corner"
    output=$(TIMING_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/$lib TIMING_RESULTS=$results \
        TIMING_SDC=$root/flow/spemux_sequencer.sdc TIMING_REPORT=$run_dir/timing_$corner.rpt \
        openroad -exit -no_init -no_splash -threads 2 "$root/flow/timing.tcl" 2>&1 \
        | tee "$run_dir/timing_$corner.log") || {
        echo "flow: timing at the $corner corner failed, see $run_dir/timing_$corner.log" >&2
        exit 1
    }
    if grep -q 'not found\|no valid objects' <<< "$output"; then
        echo "flow: the SDC names an object that the routed block lacks, see $run_dir/timing_$corner.log" >&2
        exit 1
    fi
    cells=$(sed -n 's/^timing: cells //p' <<< "$output")
    [[ -n $cells ]] || { echo "flow: no cell count in $run_dir/timing_$corner.log" >&2; exit 1; }
    read -r die_width die_height <<< "$(sed -n 's/^timing: die //p' <<< "$output")"
    [[ -n $die_height ]] || { echo "flow: no outline in $run_dir/timing_$corner.log" >&2; exit 1; }
    grep '^timing: electrical' <<< "$output" | sed "s/^timing:/flow: $corner,/"
    for name in "${figures[@]}"; do
        value=$(sed -n "s/^timing: $name //p" <<< "$output")
        [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || {
            echo "flow: no $name slack in $run_dir/timing_$corner.log" >&2
            exit 1
        }
        echo "flow: $corner $name slack $value ns"
        worst[$name]=$(awk -v a="$value" -v b="${worst[$name]:-$value}" 'BEGIN { print (a < b) ? a : b }')
    done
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
# Setup and hold include the gating and clear checks, which are also printed
# on their own. The cell count leaves out fill only. Clock tree, port and
# hold buffers and the tie cell are counted, and the kit has no tap cells.
echo "setup_slack_ns = ${worst[setup]}"
echo "hold_slack_ns = ${worst[hold]}"
echo "gating_setup_slack_ns = ${worst[gating_setup]}"
echo "gating_hold_slack_ns = ${worst[gating_hold]}"
echo "clear_setup_slack_ns = ${worst[clear_setup]}"
echo "clear_hold_slack_ns = ${worst[clear_hold]}"
echo "violations = $(( drc + antenna ))"
echo "cells = $cells"
echo "die_width_um = $die_width"
echo "die_height_um = $die_height"
