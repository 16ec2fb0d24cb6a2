#!/bin/sh
# Test of the reset test: a copy of rtl/ with a flop left without reset must be caught
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

cp -r "$root/rtl" "$work/rtl"
if ! (cd "$work" && patch -s -p1 <"$root/tests/logic/planted/mute_without_reset.patch"); then
  echo "planted reset bug: the patch does not apply" >&2
  exit 1
fi

sh "$root/tests/logic/reset_test.sh" "$work/rtl" >"$work/out" 2>&1
status=$?
cat "$work/out"
count=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/out")
if [ -z "$count" ]; then
  echo "planted reset bug: the reset test printed no figure" >&2
  exit 1
fi
if [ "$status" -eq 0 ] || [ "$count" -eq 0 ]; then
  echo "planted reset bug: not caught" >&2
  exit 1
fi
echo "planted reset bug caught"
