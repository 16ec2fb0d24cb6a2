#!/bin/bash
# Logic bench: the Icarus reset test, then rx_logic trained and run on the bit-by-bit model
#
# usage: bash benches/logic.sh [PARAMS]
# PARAMS is the model's parameter file (default tests/cases/model/params_tt_measured.txt). The bench
# builds nothing, so run make build first. signoff judges a printed 'name = value' as logic.name.
set -uo pipefail

root=$(pwd)

fail() {
    echo "logic: $*" >&2
    exit 1
}

if [ $# -gt 1 ]; then
    echo "usage: bash benches/logic.sh [PARAMS]" >&2
    exit 2
fi
params=${1:-tests/cases/model/params_tt_measured.txt}
program=$root/build/cmake/benches/logic/logic_bench
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

[ -x "$program" ] || fail "missing $program (run make build first)"
[ -f "$params" ] || fail "missing parameter file $params"
for file in benches/channel/chan_04db_s21.txt benches/channel/chan_09db_s21.txt \
    benches/channel/chan_14db_s21.txt channel/board_trace.txt tests/logic/reset_test.sh; do
    [ -f "$file" ] || fail "missing $file"
done
# everything the program is built from (the model's main.cpp belongs to tristeq_model alone)
stale=$(find rtl benches/logic model -newer "$program" -type f \( -name '*.sv' -o -name '*.f' -o -name '*.cpp' -o -name '*.hpp' \) \
    ! -path model/main.cpp | head -1)
[ -z "$stale" ] || fail "$stale is newer than $program (run make build first)"

# Reset test. It exits 1 when an output stays unknown, which is a figure, not a failed run.
sh tests/logic/reset_test.sh > "$work/logic_reset.txt" 2>&1
unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/logic_reset.txt")
if [ -z "$unknown" ]; then
    cat "$work/logic_reset.txt" >&2
    fail "the reset test printed no figure"
fi

# Bench cases. Exit 1 means a case failed; any other non-zero status is a run that failed.
"$program" --params "$params" --channel-dir "$root/benches/channel" --trace "$root/channel/board_trace.txt" \
    > "$work/logic_bench.txt" 2>&1
status=$?
if [ "$status" -ne 0 ] && [ "$status" -ne 1 ]; then
    cat "$work/logic_bench.txt" >&2
    fail "logic_bench failed with exit status $status"
fi
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/logic_bench.txt")
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$work/logic_bench.txt")
if [ -z "$failures" ] || [ -z "$cases" ]; then
    cat "$work/logic_bench.txt" >&2
    fail "logic_bench printed no failures or cases figure"
fi
if { [ "$failures" -eq 0 ] && [ "$status" -ne 0 ]; } || { [ "$failures" -ne 0 ] && [ "$status" -ne 1 ]; }; then
    fail "logic_bench's exit status $status disagrees with failures = $failures"
fi

grep -v -e '^failures = ' -e '^cases = ' "$work/logic_bench.txt"
echo "reset_unknown_outputs = $unknown"
echo "failures = $failures"
echo "cases = $cases"
