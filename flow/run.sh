#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${LOGIC_WORK:-$root/build/flow}
mkdir -p "$work"
cd "$work"

orfs() {
    make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" OPENROAD_EXE="$(command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" "$@"
}

orfs finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }
orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=logic_timing > "$work/timing.log" 2>&1

# power at the typical corner alone
orfs run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=logic_power CORNERS= > "$work/power.log" 2>&1
