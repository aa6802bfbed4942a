#!/bin/bash
# ==============================================================================
# run_flow.sh    stock OpenROAD flow of pantherm_ctrl
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
logs=$work/logs/ihp-sg13g2/pantherm_ctrl/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$work"
mkdir -p "$work"

# Two threads, because the machine is shared.
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed with status $status, log in $work/flow.log" >&2
    exit "$status"
fi

python3 "$root/flow/flow_figures.py" "$logs/6_report.log" "$logs/5_2_route.json"
