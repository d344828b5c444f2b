#!/bin/sh
# known answers of the layout rules test's report reading
set -u

root=$(cd "$(dirname "$0")/../.." && pwd) || exit 1
cases=$root/tests/cases/layout_rules
passed=0
failed=0

# case, exit status, text that the output must hold
check() {
  output=$(python3 "$root/tests/layout_rules/run.py" --report "$cases/$1" 2>&1)
  status=$?
  if [ "$status" -eq "$2" ] && printf '%s\n' "$output" | grep -qF -- "$3"; then
    passed=$((passed + 1))
    echo "pass $1"
  else
    failed=$((failed + 1))
    echo "FAIL $1: exit $status, wanted $2 and '$3'; printed: $output"
  fi
}

check holds.lyrdb 0 "licon.15 holds"
check holds.lyrdb 0 "not gated: rpm.3 2"
check fails.lyrdb 1 "licon.15 fails: 2 of 'licon.15 : min. npc enclosure of poly-licon : 0.1um', first in comring_pump_passives_divider_strips: edge-pair: (9.179,54.255"
check fails.lyrdb 1 "not gated: rpm.3 1"
check no_category.lyrdb 1 "the report has no category licon.15"
check unknown_category.lyrdb 1 "names no category of it: licon15"
check no_values.lyrdb 1 "unreadable report"
check garbled.lyrdb 1 "unreadable report"
check absent.lyrdb 1 "unreadable report"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
