#!/bin/sh
# Sequencer through the stock flow
set -eu

work=$(realpath -m "${1:-build/flow/run}")
root=$(cd "$(dirname "$0")/.." && pwd)
results="$work/results/ihp-sg13g2/sequencer/base"

# Run the flow from synthesis to the routed and filled layout
# The platform asks the resizer to keep each cell's footprint, which leaves
# the weak complex gates that the 1 GHz paths cannot afford, so it is lifted.
mkdir -p "$work"
echo "flow: running the stock flow in $work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 MATCH_CELL_FOOTPRINT=0 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the stock flow failed, see $work/flow.log"
    exit 1
fi

# Time the routed layout at both corners
echo "flow: timing the routed sequencer"
PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" RESULTS_DIR="$results" \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/timing.log" 2>&1
grep -E '^worst slack (max|min) ' "$work/timing.log"
cp "$work/logs/ihp-sg13g2/sequencer/base/5_2_route.json" "$work/route.json"
echo "flow: done"
