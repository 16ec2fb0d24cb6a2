#!/bin/sh
# Icarus reset test of the logic; takes the rtl folder to test (default: this tree's rtl/)
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=$(cd "${1:-$root/rtl}" && pwd) || exit 1
base=$(dirname "$rtl")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

[ -f "$rtl/files.f" ] || { echo "reset test: no $rtl/files.f" >&2; exit 1; }
files=$(sed "s|^|$base/|" "$rtl/files.f")

# Icarus warns about part selects in always_comb sensitivity and ignores unique; only errors count.
if ! iverilog -g2012 -o "$work/reset.vvp" -s reset_test $files "$root/tests/logic/reset_test.sv" \
     >"$work/compile.log" 2>&1; then
  grep -v "sorry:" "$work/compile.log" >&2
  echo "reset test: compile failed" >&2
  exit 1
fi

if ! vvp -n "$work/reset.vvp" >"$work/run.log" 2>&1; then
  cat "$work/run.log" >&2
  echo "reset test: simulation failed" >&2
  exit 1
fi

grep "^unknown after reset" "$work/run.log"
checked=$(sed -n 's/^reset_outputs_checked = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
count=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
if [ "$checked" != 16 ] || [ -z "$count" ]; then
  cat "$work/run.log" >&2
  echo "reset test: no figure in the simulation's output" >&2
  exit 1
fi
echo "reset_unknown_outputs = $count"
[ "$count" -eq 0 ]
