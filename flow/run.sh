#!/usr/bin/env bash
# Sequencer through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
log="$work/flow.log"

# Tools and kit
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
: > "$log"

# Run each stage, keeping the tools' output in the log
echo "seqflow: work folder $work"
begin=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "seqflow: $stage"
    start=$SECONDS
    if ! make -f "$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$root/flow/config.mk" \
            WORK_HOME="$work" \
            NUM_CORES=2 \
            "$stage" >> "$log" 2>&1; then
        tail -n 30 "$log" | sed -e 's/=/ is /g' >&2
        echo "seqflow: stage $stage failed, see $log" >&2
        exit 1
    fi
    echo "seqflow: $stage took $((SECONDS - start)) s"
done

# Check that the final timing carried the derates
sdc="$work/results/sky130hd/sequencer/base/6_1_fill.sdc"
for derate in "-early 0.9500" "-late 1.0500"; do
    if ! grep -q -- "^set_timing_derate $derate\$" "$sdc"; then
        echo "seqflow: $sdc has no set_timing_derate $derate" >&2
        exit 1
    fi
done

echo "seqflow: done in $((SECONDS - begin)) s"
