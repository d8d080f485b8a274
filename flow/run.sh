#!/usr/bin/env bash
# =============================================================================
# run.sh  controller through the stock flow, routed figures
# =============================================================================
set -uo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------
# The flow is run from its work folder, so nothing lands in the source tree
# or under FLOW_HOME. One core keeps it inside the CPU budget of CI.
rm -rf "$work" && mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "flow: a step of the stock flow failed (build/flow/flow.log)"
    exit 1
fi

# -----------------------------------------------------------------------------
# Reports of the routed design
# -----------------------------------------------------------------------------
reports="$work/reports/sky130hd/sar_ctrl/base"
results="$work/results/sky130hd/sar_ctrl/base"
metrics="$work/logs/sky130hd/sar_ctrl/base/6_report.json"
for file in "$reports/5_route_drc.rpt" "$reports/6_figures.rpt" "$reports/6_clock_to_output.rpt" "$metrics" \
        "$results/6_final.odb" "$results/6_final.gds"; do
    [ -f "$file" ] || { echo "flow: ${file#"$work"/} is missing"; exit 1; }
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
python3 "$root/flow/figures.py" "$reports/5_route_drc.rpt" "$reports/6_figures.rpt" "$metrics"
