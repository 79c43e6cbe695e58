#!/bin/sh
# The sequencer through the stock OpenROAD flow, and its slack and route figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "usage: sh flow/run.sh DIR (or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=${NUM_CORES:-2}
# KLayout and the flow's Python keep settings under HOME, which CI may leave empty
export HOME="$work/home"
mkdir -p "$HOME"

# Netlist
make -s -C "$root" sequencer >&2

# Flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
# OpenRCX writes beside the current folder, so the flow runs from the work folder
cd "$work"
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}
if ! orfs > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Slack, one session for each corner
for corner in slow fast; do
    export SLACK_CORNER=$corner
    orfs run RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM="slack_$corner" > /dev/null 2>&1
done

# Figures
logs=$work/logs/sky130hd/mixer_sequencer/base
reports=$work/reports/sky130hd/mixer_sequencer/base
python3 "$root/flow/flow_figures.py" --slack "$logs/slack_slow.log" --slack "$logs/slack_fast.log" \
    --route-metrics "$logs/5_2_route.json" --route-drc "$reports/5_route_drc.rpt"
