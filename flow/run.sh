#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh                   pc_pulse through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root="$PWD"

# ---- tools -------------------------------------------------------------------
[ -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ] || { echo "flow: FLOW_HOME has no ihp-sg13g2 platform" >&2; exit 1; }
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# ---- run folder --------------------------------------------------------------
# Every run starts empty, so a report left by an earlier run is never read.
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

# ---- flow --------------------------------------------------------------------
# Two threads, the share of the machine that one job may take.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        echo "flow: the flow failed, see build/flow/flow.log" >&2
        exit 1
    }

# ---- figures -----------------------------------------------------------------
stage="ihp-sg13g2/pc_pulse/base"
python3 tools/flow_report.py \
    --final "$work/reports/$stage/6_finish.rpt" \
    --route-log "$work/logs/$stage/5_2_route.log" \
    --route-drc "$work/reports/$stage/5_route_drc.rpt"
