#!/bin/bash
# Lane logic from RTL to GDS through the stock OpenROAD flow on sky130hd
#
# usage: bash flow/run.sh [WORK_DIR]    (default build/flow; NUM_CORES overrides nproc)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
export TRISTEQ_ROOT=$root
export NUM_CORES=${NUM_CORES:-$(nproc)}

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

# The router's pin access spends about half its time in malloc and free, and jemalloc (where the
# machine has it) takes a third off it. glibc's allocator is used otherwise.
for lib in /usr/lib/x86_64-linux-gnu/libjemalloc.so.2 /lib/x86_64-linux-gnu/libjemalloc.so.2; do
    if [ -f "$lib" ]; then
        export LD_PRELOAD=$lib${LD_PRELOAD:+:$LD_PRELOAD}
        break
    fi
done

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
