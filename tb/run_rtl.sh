#!/bin/sh
# ============================================================================
# run_rtl.sh
# Icarus run of the counter testbench
# ============================================================================

set -u
cd "$(dirname "$0")/.." || exit 1

build=build/rtl
log=$build/cadiq_counter_tb.log
mkdir -p "$build"

# Compile
if ! iverilog -g2012 -Wall -Wno-timescale -s cadiq_counter_tb \
        -o "$build/cadiq_counter_tb.vvp" rtl/cadiq_counter.sv tb/cadiq_counter_tb.sv; then
    echo "run_rtl: compilation failed" >&2
    exit 1
fi

# Simulate
vvp -n "$build/cadiq_counter_tb.vvp" > "$log" 2>&1
status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "run_rtl: simulation exited with status $status" >&2
    exit 1
fi

# Result line
if [ "$(grep -c -E '^failures = [0-9]+$' "$log")" -ne 1 ]; then
    echo "run_rtl: no single failures line in $log" >&2
    exit 1
fi
