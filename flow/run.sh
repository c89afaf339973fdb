#!/bin/bash
# SAR logic flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?usage: flow/run.sh WORK_DIR}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export TMPDIR=/tmp HOYSAR_ROOT="$root"
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# Run the stock flow from synthesis to the final database
# make runs inside the work folder so that nothing is written beside the flow,
# and an earlier run there is removed first so that no step is taken as done.
echo "== stock flow in $work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow failed, see $work/flow.log"
    exit 1
}
echo "== stock flow done in $(( $(date +%s) - start )) s"

# Time the routed block at its corners
echo "== timing the routed block"
export FLOW_RESULTS="$work/results/sky130hd/sar_logic/base"
openroad -no_init -threads 2 -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 || {
    tail -n 20 "$work/slack.log"
    echo "timing failed, see $work/slack.log"
    exit 1
}

# Print the figures
python3 "$root/flow/flow_report.py" \
    --route-log "$work/logs/sky130hd/sar_logic/base/5_2_route.log" \
    --slack-log "$work/slack.log"
