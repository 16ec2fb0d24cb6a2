#!/bin/sh
# Unit testbenches of the logic in Icarus; each prints "<name> failures = N"
# Takes test names to run (default: all of tests/logic/unit/).
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if [ $# -gt 0 ]; then
  tests="$*"
else
  tests=$(cd tests/logic/unit && ls tb_*.sv | sed 's/\.sv$//')
fi
[ -n "$tests" ] || { echo "unit tests: none found" >&2; exit 1; }

status=0
for name in $tests; do
  if ! iverilog -g2012 -o "$work/$name.vvp" -s "$name" $(cat rtl/files.f) \
       "tests/logic/unit/$name.sv" >"$work/$name.compile" 2>&1; then
    grep -v "sorry:" "$work/$name.compile" >&2
    echo "$name: compile failed"
    status=1
    continue
  fi
  vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1
  grep "^FAIL" "$work/$name.log"
  count=$(sed -n "s/^$name failures = \([0-9][0-9]*\)\$/\1/p" "$work/$name.log")
  if [ -z "$count" ]; then
    tail -5 "$work/$name.log"
    echo "$name: no result line"
    status=1
  else
    echo "$name failures = $count"
    [ "$count" -eq 0 ] || status=1
  fi
done
exit $status
