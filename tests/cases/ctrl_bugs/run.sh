#!/usr/bin/env bash
# Planted controller bugs: each must make its named check fail
set -u
build=${1:-build}/ctrl_bugs
status=0
for patch in tests/cases/ctrl_bugs/*.patch; do
  name=$(basename "$patch" .patch)
  corner=$(sed -n 's/^# corner: *//p' "$patch")
  cases=$(sed -n 's/^# cases: *//p' "$patch")
  check=$(sed -n 's/^# check: *//p' "$patch")
  if [ -z "$corner" ] || [ -z "$cases" ] || [ -z "$check" ]; then
    echo "FAIL $name: the patch names no corner, cases or check"; status=1; continue
  fi
  dir=$build/$name
  rm -rf "$dir" && mkdir -p "$dir/rtl" "$dir/tb"
  cp rtl/ctrl_pkg.sv rtl/ctrl_loop.sv rtl/ctrl_burst.sv rtl/tinrail_ctrl.sv "$dir/rtl/" && cp tb/ctrl_tb.sv tb/ctrl_cases.svh "$dir/tb/"
  echo "== planted bug $name: $check must fail"
  if ! patch -s -p1 -d "$dir" < "$patch"; then
    echo "FAIL $name: the patch does not apply"; status=1; continue
  fi
  if ! iverilog -g2012 -I "$dir/tb" -o "$dir/ctrl_tb.vvp" "$dir/rtl/ctrl_pkg.sv" "$dir/rtl/ctrl_loop.sv" "$dir/rtl/ctrl_burst.sv" \
       "$dir/rtl/tinrail_ctrl.sv" "$dir/tb/ctrl_tb.sv" > "$dir/build.log" 2>&1; then
    echo "FAIL $name: the bench does not build"; status=1; continue
  fi
  vvp -n "$dir/ctrl_tb.vvp" +corner="$corner" +cases="$cases" +misses=/dev/null > "$dir/run.log" 2>&1
  if grep -q "^FAIL $check:" "$dir/run.log"; then
    echo "PASS $name: $(grep "^FAIL $check:" "$dir/run.log")"
  else
    echo "FAIL $name: $check did not fail"; grep "$check" "$dir/run.log"; status=1
  fi
done
exit $status
