#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/../.." && pwd) || exit 1
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work" || exit 1

if ! iverilog -g2012 -o "$work/reset_tb.vvp" "$root/tests/reset/reset_tb.sv" \
    "$root/rtl/comring_ctrl.sv" > "$work/iverilog.log" 2>&1; then
  echo "reset test: build failed, see $work/iverilog.log" >&2
  exit 1
fi

if ! timeout 300 vvp -n "$work/reset_tb.vvp" > "$work/reset.log" 2>&1; then
  echo "reset test: simulation failed, see $work/reset.log" >&2
  exit 1
fi

# the testbench prints its figure only when it reaches the end
result=$(grep -E '^reset_unknowns = [0-9]+$' "$work/reset.log")
if [ "$(printf '%s\n' "$result" | grep -c .)" -ne 1 ]; then
  echo "reset test: no result in $work/reset.log" >&2
  exit 1
fi
echo "$result"
