#!/usr/bin/env bash
# Sequencer build for d_cosim
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
output="$root/build/sequencer.vvp"

mkdir -p "$root/build"
rm -f "$output"

# Compile the RTL alone, so that sequencer is the only top module
echo "build_cosim: compiling with $(iverilog -V 2>&1 | sed -n 1p)"
iverilog -g2012 -s sequencer -o "$output" "$root/rtl/sequencer.sv"

# Check the result
if [ ! -s "$output" ]; then
    echo "build_cosim: $output was not written" >&2
    exit 1
fi
echo "build_cosim: wrote $output"
