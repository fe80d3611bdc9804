#!/usr/bin/env bash
# Reset test of the controller: compiles tb/reset_tb.sv with the RTL in Icarus, runs it
# and prints its one figure
#   unknown_after_reset = N
# (output bits of tinrail_ctrl that were X or Z after reset). Run from the project's root;
# works in $SIGNOFF_DIR when set, else in build/logic_reset.
#   benches/logic_reset.sh --log FILE   reads the figure from a simulator log alone
# Exits non-zero, printing no figure, when the compiler or simulator fails, or when the
# log does not hold exactly one well-formed count line.
set -uo pipefail

# The count line of a simulator log, checked
read_count() {
  local log=$1 lines good
  if [ ! -r "$log" ]; then
    echo "logic_reset: no simulator log $log" >&2; return 1
  fi
  lines=$(grep -c '^unknown_after_reset' "$log")
  good=$(grep -E -c '^unknown_after_reset = [0-9]+$' "$log")
  if [ "$lines" -eq 0 ]; then
    echo "logic_reset: no count line in $log" >&2; return 1
  fi
  if [ "$lines" -ne 1 ] || [ "$good" -ne 1 ]; then
    echo "logic_reset: $lines count lines in $log, $good of them well formed; one is needed" >&2
    grep '^unknown_after_reset' "$log" >&2
    return 1
  fi
  grep -E '^unknown_after_reset = [0-9]+$' "$log"
}

if [ "${1:-}" = "--log" ]; then
  [ $# -eq 2 ] || { echo "usage: benches/logic_reset.sh [--log FILE]" >&2; exit 2; }
  read_count "$2"; exit $?
fi
[ $# -eq 0 ] || { echo "usage: benches/logic_reset.sh [--log FILE]" >&2; exit 2; }

out=${SIGNOFF_DIR:-build/logic_reset}
mkdir -p "$out" || exit 1
rtl="rtl/ctrl_pkg.sv rtl/ctrl_loop.sv rtl/ctrl_burst.sv rtl/tinrail_ctrl.sv"
# shellcheck disable=SC2086
if ! iverilog -g2012 -o "$out/reset_tb.vvp" $rtl tb/reset_tb.sv > "$out/reset_build.log" 2>&1; then
  echo "logic_reset: iverilog failed" >&2; grep -v 'sorry: constant selects' "$out/reset_build.log" >&2
  exit 1
fi
vvp -n "$out/reset_tb.vvp" > "$out/reset.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -5 "$out/reset.log" >&2
  echo "logic_reset: vvp exited with status $status" >&2; exit 1
fi
grep '^unknown bits:' "$out/reset.log" >&2
read_count "$out/reset.log"
