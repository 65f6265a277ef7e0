#!/usr/bin/env bash
# Sequencer testbench in Icarus
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build="$root/build/seqsim"
log="$build/seqsim.log"

mkdir -p "$build"
rm -f "$build/seqsim.vvp" "$log"

# Compile the bench
echo "seqsim: compiling with $(iverilog -V 2>&1 | sed -n 1p)"
if ! iverilog -g2012 -Wall -s sequencer_tb -o "$build/seqsim.vvp" \
        "$root/rtl/sequencer.sv" \
        "$root/tb/sequencer_model.sv" \
        "$root/tb/sequencer_tb.sv"; then
    echo "seqsim: compilation failed" >&2
    exit 1
fi

# Run it
echo "seqsim: running"
status=0
vvp -n "$build/seqsim.vvp" > "$log" 2>&1 || status=$?
# Echo the log without "=", so that no progress line reads as a figure.
sed -e 's/=/ is /g' "$log"
if [ "$status" -ne 0 ]; then
    echo "seqsim: vvp exited with status $status" >&2
    exit 1
fi

# Read the summary
failures=$(sed -n 's/^summary failures \([0-9][0-9]*\)$/\1/p' "$log")
unknown=$(sed -n 's/^summary unknown_outputs \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] \
        || [ "$(printf '%s\n' "$unknown" | grep -c .)" -ne 1 ]; then
    echo "seqsim: summary lines missing or repeated in $log" >&2
    exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
