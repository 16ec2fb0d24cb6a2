#!/bin/bash
# prbsgen's smooth far-end source in ngspice against the bits it wrote: level at each bit's
# centre, both sides opposite, and the timing and 20-80 % time of the first falling edge
set -u
prbsgen=$1
ngspice=$2
work=$3

mkdir -p "$work"
cd "$work" || exit 1
if ! "$prbsgen" --out . --preamble 4 --tail 4 --edges smooth; then
    echo "FAIL: prbsgen did not write the stimulus"
    exit 1
fi
bits=$(sed -n 's/^bits = //p' sent_bits.txt)
[ ${#bits} -eq 135 ] || { echo "FAIL: expected 135 sent bits, got ${#bits}"; exit 1; }

# first falling boundary: a 1 followed by a 0
fall=$(awk -v b="$bits" 'BEGIN { for (i = 2; i <= length(b); i++) if (substr(b, i - 1, 2) == "10") { print i - 1; exit } }')
[ -n "$fall" ] || { echo "FAIL: no falling edge in the sent bits"; exit 1; }
{
    echo "smooth far-end source"
    echo ".include far_end_source.spice"
    echo ".include aggressor_source.spice"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 1p 12n"
    echo "let diff = v(far_src_p) - v(far_src_n)"
    echo "let sum = v(far_src_p) + v(far_src_n)"
    for ((k = 0; k < 20; k++)); do
        echo "meas tran level$k find diff at=$(awk -v k=$k 'BEGIN { printf "%.4g", 100e-12 + (k + 0.5) * 500e-12 }')"
        echo "echo \"level$k = \$&level$k\""
    done
    edge=$(awk -v k="$fall" 'BEGIN { printf "%.4g", 100e-12 + k * 500e-12 }')
    echo "meas tran cross when diff=0 fall=1 from=$(awk -v t="$edge" 'BEGIN { printf "%.4g", t - 200e-12 }')"
    echo "meas tran high when diff=0.48 fall=1 from=$(awk -v t="$edge" 'BEGIN { printf "%.4g", t - 200e-12 }')"
    echo "meas tran low when diff=-0.48 fall=1 from=$(awk -v t="$edge" 'BEGIN { printf "%.4g", t - 200e-12 }')"
    echo "meas tran common max sum"
    echo "echo \"edge = $edge\""
    echo "echo \"cross = \$&cross\""
    echo "echo \"high = \$&high\""
    echo "echo \"low = \$&low\""
    echo "echo \"common = \$&common\""
    echo "quit 0"
    echo ".endc"
    echo ".end"
} > smooth.sp
if ! "$ngspice" -b smooth.sp > smooth.log 2>&1; then
    echo "FAIL: ngspice did not finish, see $work/smooth.log"
    exit 1
fi

failed=0
value() { sed -n "s/^$1 = //p" smooth.log | tail -1; }
within() {
    local name=$1 got=$2 low=$3 high=$4
    if [ -n "$got" ] && awk -v v="$got" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        echo "ok: $name = $got"
    else
        echo "FAIL: $name = '$got', expected $low .. $high"
        failed=$((failed + 1))
    fi
}
# +-0.8 V open circuit, differential
for ((k = 0; k < 20; k++)); do
    if [ "${bits:k:1}" = 1 ]; then
        within "bit $k" "$(value level$k)" 0.7999 0.8001
    else
        within "bit $k" "$(value level$k)" -0.8001 -0.7999
    fi
done
edge=$(value edge)
within "falling crossing - boundary" "$(awk -v c="$(value cross)" -v e="$edge" 'BEGIN { print c - e }')" -0.1e-12 0.1e-12
# tanh edge with a 60/pi ps time constant: 20-80 % in 2 atanh(0.6) 60/pi = 26.5 ps
within "20-80 % fall time" "$(awk -v h="$(value high)" -v l="$(value low)" 'BEGIN { print l - h }')" 26e-12 27e-12
within "largest common mode" "$(value common)" -1e-9 1e-9

echo "smooth_source: $failed failed"
[ "$failed" -eq 0 ]
