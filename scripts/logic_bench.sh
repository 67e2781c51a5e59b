#!/usr/bin/env bash
# Spemux logic benches

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=${1:-build/icarus}
mkdir -p "$build"
build=$(cd "$build" && pwd)
cd "$root"

# Build both benches
echo "iverilog tests/rtl/spemux_sequencer_tb.sv into $build"
iverilog -g2012 -Wall -o "$build/spemux_sequencer_tb.vvp" \
    rtl/spemux_sequencer.sv tests/rtl/spemux_sequencer_tb.sv
echo "iverilog tests/rtl/spemux_logic_tb.sv into $build"
iverilog -g2012 -Wall -I model -o "$build/spemux_logic_tb.vvp" \
    rtl/spemux_sequencer.sv model/spemux_model.sv tests/rtl/spemux_logic_tb.sv

# Run a bench, show its progress and keep its log
run_bench() {
    local name=$1
    echo "vvp $name"
    if ! timeout 600 vvp -n "$build/$name.vvp" | tee "$build/$name.log"; then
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

run_bench spemux_sequencer_tb
run_bench spemux_logic_tb

sequencer_failures=$(figure sequencer_failures "$build/spemux_sequencer_tb.log")
sequencer_unknown=$(figure sequencer_unknown_outputs "$build/spemux_sequencer_tb.log")
figure outside_pin_rules_failures "$build/spemux_sequencer_tb.log" > /dev/null
logic_failures=$(figure logic_failures "$build/spemux_logic_tb.log")
logic_unknown=$(figure logic_unknown_outputs "$build/spemux_logic_tb.log")

echo "failures = $((sequencer_failures + logic_failures))"
echo "unknown_outputs = $((sequencer_unknown + logic_unknown))"
