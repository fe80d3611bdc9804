#!/usr/bin/env bash
# The flow bench of signoff/tinrail.toml: runs the stock OpenROAD flow on the controller
# (flow/run.sh) in $SIGNOFF_DIR/flow when SIGNOFF_DIR is set, else in build/flow, and
# prints the figures that benches/flow.py reads from the flow's own reports. A failed
# flow, or a report or line that is missing, exits non-zero.
set -euo pipefail
work=$(pwd)/build/flow
[ -n "${SIGNOFF_DIR:-}" ] && work=$SIGNOFF_DIR/flow
rm -rf "$work"
FLOW_WORK=$work flow/run.sh finish > "$work.log" 2>&1 || {
  tail -30 "$work.log" >&2; echo "flow: flow/run.sh failed, log $work.log" >&2; exit 1; }
grep '^flow: wall' "$work.log" >&2
python3 benches/flow.py "$work"
