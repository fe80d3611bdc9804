#!/usr/bin/env bash
# tinrail_ctrl through the kit's stock OpenROAD-flow-scripts (ihp-sg13g2), from the
# SystemVerilog to the routed, extracted design and its final report.
#   flow/run.sh [ORFS target]      default: finish
# Works in $FLOW_WORK, else build/flow under the project's root; NUM_CORES (default 3)
# threads. Prints the run's wall and CPU time.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set: the stock OpenROAD-flow-scripts are needed}"
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-3}
mkdir -p "$work"
TIMEFORMAT="flow: wall %R s, CPU %U s user + %S s system"
time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" "${1:-finish}"
