#!/usr/bin/env bash
# The controller's self-checking bench around the real-number model: tb/logic_tb.sv with
# model/tinrail_model.sv as the plant, parameters of the tt corner (model/params/tt).
# Prints "failures = N" (every failed check, listed as a known miss or not) and the names
# of the checks that failed; exits non-zero when the build or the simulation fails or the
# count cannot be read. Listed misses: tests/cases/logic_known_misses.txt.
#
#   benches/logic_bench.sh [OUT_DIR]     (default build/logic)
set -u
cd "$(dirname "$0")/.."
out="${1:-build/logic}"
corner=tt
mkdir -p "$out"
rtl="rtl/ctrl_pkg.sv rtl/ctrl_loop.sv rtl/ctrl_burst.sv rtl/tinrail_ctrl.sv"
if ! iverilog -g2012 -I "model/params/$corner" -o "$out/logic_tb.vvp" $rtl model/tinrail_model.sv tb/logic_tb.sv \
     2> "$out/iverilog.log"; then
  grep -v 'sorry: constant selects' "$out/iverilog.log" >&2
  echo "logic_bench: the bench did not build" >&2
  exit 1
fi
vvp -n "$out/logic_tb.vvp" +corner=$corner +misses=tests/cases/logic_known_misses.txt > "$out/logic_tb.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -5 "$out/logic_tb.log" >&2
  echo "logic_bench: the simulation exited with $status" >&2
  exit 1
fi
python3 benches/logic_count.py "$out/logic_tb.log"
