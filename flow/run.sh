#!/usr/bin/env bash
# Runs rtl/pa_ctrl.sv through OpenROAD-flow-scripts to a routed design under $1 (default build/flow).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: no OpenROAD-flow-scripts Makefile in $FLOW_HOME" >&2
    exit 1
fi

# ORFS skips steps whose outputs look current, so every run starts empty
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# Two threads: four took more CPU time for the same wall time on this block.
export FLOW_PROJECT="$root"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" finish
