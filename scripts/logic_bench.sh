#!/usr/bin/env bash
# Spemux logic benches

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# Read the slot count, 8 or 16
slots=8
if [[ ${1:-} == --slots ]]; then
    slots=${2:?--slots needs a count}
    shift 2
fi
if [[ $slots != 8 && $slots != 16 ]]; then
    echo "logic_bench.sh: the sequencer has 8 or 16 slots, not $slots" >&2
    exit 1
fi
label=""
default_build=build/icarus
if (( slots != 8 )); then
    label=" with $slots slots"
    default_build=build/icarus$slots
fi

build=${1:-$default_build}
mkdir -p "$build"
build=$(cd "$build" && pwd)
cd "$root"

# CLK periods in ns, for 5 and 10 MS/s
periods=(400 200)

# Build both benches at each CLK period
for period in "${periods[@]}"; do
    echo "iverilog tests/rtl/spemux_sequencer_tb.sv at a $period ns CLK period$label into $build"
    iverilog -g2012 -Wall -P "spemux_sequencer_tb.PERIOD=$period.0" -P "spemux_sequencer_tb.SLOTS=$slots" \
        -o "$build/spemux_sequencer_tb_$period.vvp" \
        rtl/spemux_sequencer.sv tests/rtl/spemux_sequencer_tb.sv
    echo "iverilog tests/rtl/spemux_logic_tb.sv at a $period ns CLK period$label into $build"
    iverilog -g2012 -Wall -I model -P "spemux_logic_tb.PERIOD=$period.0" -P "spemux_logic_tb.SLOTS=$slots" \
        -o "$build/spemux_logic_tb_$period.vvp" \
        rtl/spemux_sequencer.sv model/spemux_model.sv tests/rtl/spemux_logic_tb.sv
done

# Run a bench, show its progress and keep its log
# Its figure lines stay in the log, because this script prints them once,
# summed over both periods.
run_bench() {
    local name=$1
    echo "vvp $name"
    if ! timeout 600 vvp -n "$build/$name.vvp" | tee "$build/$name.log" | sed -E '/^[a-z_]+ = /d'; then
        echo "$name did not run to its end" >&2
        exit 1
    fi
}

# Read one figure, which must be printed exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log" || true)
    if ! [[ $lines =~ ^$name\ =\ [0-9]+$ ]]; then
        echo "$(basename "$log") printed no single line '$name = N'" >&2
        exit 1
    fi
    echo "${lines##* = }"
}

# Sum the figures over both periods
sequencer_total=0
outside_total=0
logic_total=0
unknown=0
for period in "${periods[@]}"; do
    run_bench "spemux_sequencer_tb_$period"
    run_bench "spemux_logic_tb_$period"
    sequencer_log=$build/spemux_sequencer_tb_$period.log
    logic_log=$build/spemux_logic_tb_$period.log

    sequencer_failures=$(figure sequencer_failures "$sequencer_log")
    sequencer_unknown=$(figure sequencer_unknown_outputs "$sequencer_log")
    outside_failures=$(figure outside_pin_rules_failures "$sequencer_log")
    logic_failures=$(figure logic_failures "$logic_log")
    logic_unknown=$(figure logic_unknown_outputs "$logic_log")
    spread_failures=$(figure logic_spread_failures "$logic_log")

    logic_failures=$((logic_failures + spread_failures))

    echo "CLK period $period ns$label: sequencer test $sequencer_failures failures and $sequencer_unknown unknown outputs," \
        "$outside_failures failures outside the pin rules; logic bench $logic_failures failures and $logic_unknown unknown outputs"
    sequencer_total=$((sequencer_total + sequencer_failures))
    outside_total=$((outside_total + outside_failures))
    logic_total=$((logic_total + logic_failures))
    unknown=$((unknown + sequencer_unknown + logic_unknown))
done

echo "sequencer_failures = $sequencer_total"
echo "outside_pin_rules_failures = $outside_total"
echo "logic_failures = $logic_total"
echo "failures = $((sequencer_total + logic_total))"
echo "unknown_outputs = $unknown"
