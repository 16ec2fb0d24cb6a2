#!/bin/bash
# Bench parts against known answers: swing into a matched load, clock phases and edges, bias leak path,
# package IR drop and the coupling capacitors' passband.
set -u
ngspice=$1
repository=$2
work=$3

mkdir -p "$work"
cd "$repository" || exit 1
if ! "$ngspice" -b tests/cases/channel/bench_parts.sp > "$work/bench_parts.log" 2>&1; then
    echo "FAIL: ngspice did not finish, see $work/bench_parts.log"
    exit 1
fi

failed=0
count=0
# name low high
check() {
    local name=$1 low=$2 high=$3 value
    count=$((count + 1))
    value=$(sed -n "s/^parts\.$name = //p" "$work/bench_parts.log" | tail -1)
    if [ -z "$value" ]; then
        echo "FAIL: parts.$name not printed"
        failed=$((failed + 1))
    elif awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        echo "ok: parts.$name = $value"
    else
        echo "FAIL: parts.$name = $value, expected $low .. $high"
        failed=$((failed + 1))
    fi
}

check far_before_v -0.402 -0.398
check far_after_v 0.398 0.402
check ck_i_rise_s 124e-12 126e-12
check ck_q_rise_s 374e-12 376e-12
check ck_ib_rise_s 624e-12 626e-12
check ck_qb_rise_s 874e-12 876e-12
check smooth_i_rise_s 124.5e-12 125.5e-12
check smooth_q_rise_s 374.5e-12 375.5e-12
check smooth_ib_rise_s 624.5e-12 625.5e-12
check smooth_qb_rise_s 874.5e-12 875.5e-12
check smooth_i_fall_s 624.5e-12 625.5e-12
check smooth_i_10pct_s 1104e-12 1106e-12
check smooth_i_90pct_s 1144e-12 1146e-12
check smooth_i_top_v 1.799 1.8
check smooth_i_bottom_v 0 0.001
check bias_load_v 0.499 0.501
check bias_open_v 4950 5050
check package_rail_v 1.7945 1.7955
check couple_1ghz_db -0.1 0.01
check couple_1khz_db -60 -20

echo "bench_parts: $count checks, $failed failed"
[ "$failed" -eq 0 ]
