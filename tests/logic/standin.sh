#!/bin/sh
# Training cases of the logic on the behavioural stand-in lane (Verilator)
# Takes a case name to run only that case. With --program PATH it runs that build of the stand-in
# (the CMake build's lane_standin) instead of building one here.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 1
build=$root/build/logic/standin
mkdir -p "$build"

if [ "${1:-}" = "--program" ]; then
  program=${2:?--program needs a path}
  shift 2
  if [ ! -x "$program" ]; then
    echo "stand-in: no program at $program" >&2
    exit 1
  fi
else
  program=$build/lane_standin
  if ! verilator --cc --exe --build -j 1 -Wno-fatal -f rtl/files.f --top-module rx_logic \
       --Mdir "$build" -o lane_standin tests/logic/standin/lane_standin.cpp \
       -CFLAGS "-O1 -std=c++17" >"$build/build.log" 2>&1; then
    grep -i "error" "$build/build.log" >&2
    echo "stand-in: build failed" >&2
    exit 1
  fi
fi

"$program" "$@" >"$build/run.log" 2>&1
status=$?
cat "$build/run.log"
if ! grep -q "^standin failures = " "$build/run.log"; then
  echo "stand-in: no result line" >&2
  exit 1
fi
exit $status
