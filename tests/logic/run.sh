#!/bin/sh
# prints failures (cases of the logic bench around the loop model) and reset_unknowns (Icarus reset test)
set -u

root=$(pwd)
bench=$root/build/model/comring_logic_bench
cases=$root/tests/cases
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1

[ -x "$bench" ] || { echo "logic bench: $bench is not built, run make model" >&2; exit 1; }
sets=""
for set in fit_tt ring_dead ring_slow ring_short ring_pinned_fast ring_pinned_slow pump_offset; do
  [ -f "$cases/$set.txt" ] || { echo "logic bench: $cases/$set.txt is missing" >&2; exit 1; }
  sets="$sets $cases/$set.txt"
done

# every case line goes to the bench's log, the figure once at its end
"$bench" $sets > "$work/logic.log" 2>&1
status=$?
grep -v '^failures = ' "$work/logic.log"
if [ $status -ne 0 ]; then
  echo "logic bench: the cases did not run (exit $status), see $work/logic.log" >&2
  exit 1
fi
result=$(grep -E '^failures = [0-9]+$' "$work/logic.log")
if [ "$(printf '%s\n' "$result" | grep -c .)" -ne 1 ]; then
  echo "logic bench: no result in $work/logic.log" >&2
  exit 1
fi
echo "$result"

sh "$root/tests/reset/run.sh" || { echo "logic bench: the reset test did not run" >&2; exit 1; }
