#!/bin/sh
# Test of the lint and latch check: a copy of rtl/ with a latch planted must fail both tools
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

cp -r "$root/rtl" "$work/rtl"
if ! (cd "$work" && patch -s -p1 <"$root/tests/logic/planted/encoder_latch.patch"); then
  echo "planted latch: the patch does not apply" >&2
  exit 1
fi

sh "$root/tests/logic/lint.sh" "$work/rtl" >"$work/out" 2>&1
status=$?
cat "$work/out"
latches=$(sed -n 's/^latches = \([0-9][0-9]*\)$/\1/p' "$work/out")
if [ "$status" -eq 0 ] || ! grep -q "LATCH" "$work/out" || [ -z "$latches" ] || [ "$latches" -eq 0 ]; then
  echo "planted latch: not caught by both verilator and yosys" >&2
  exit 1
fi
echo "planted latch caught"
