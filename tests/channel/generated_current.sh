#!/bin/bash
# The committed ladders and S21 tables must be exactly what chgen makes from the committed trace.
set -u
chgen=$1
repository=$2
work=$3

rm -rf "$work" && mkdir -p "$work"
cd "$repository" || exit 1
if ! "$chgen" channel/board_trace.txt "$work"; then
    echo "FAIL: chgen did not run"
    exit 1
fi

failed=0
for loss in 04 09 14 16; do
    for file in chan_${loss}db.spice chan_${loss}db_s21.txt; do
        if ! cmp -s "$work/$file" "benches/channel/$file"; then
            echo "FAIL: benches/channel/$file differs from a fresh chgen run"
            failed=$((failed + 1))
        fi
    done
done
echo "generated_current: 8 files, $failed stale"
[ "$failed" -eq 0 ]
