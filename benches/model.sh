#!/bin/bash
# Model bench: this corner's block parameters, then rx_logic trained on the bit-by-bit model over
# the 14 dB channel and jitter tolerance on 4, 9 and 14 dB
#
# usage: bash benches/model.sh
# Run from the project root under signoff. benches/model_params.sh writes model_params.txt into
# $SIGNOFF_DIR. Outside sign-off, set SIGNOFF_DIR by hand and MODEL_PARAMS_SCRIPT to a script that
# writes the file some other way. signoff judges a printed 'name = value' as model.name.
set -euo pipefail

root=$(pwd)

fail() {
    echo "model: $*" >&2
    exit 1
}

if [ $# -ne 0 ]; then
    echo "usage: bash benches/model.sh" >&2
    exit 2
fi
[ -n "${SIGNOFF_DIR:-}" ] || fail "the model bench runs under signoff (SIGNOFF_DIR is not set)"

program=${MODEL_PROGRAM:-$root/build/cmake/model/tristeq_model}
params_script=${MODEL_PARAMS_SCRIPT:-$root/benches/model_params.sh}
[ -x "$program" ] || fail "missing $program (build first)"
[ -f "$params_script" ] || fail "missing $params_script"
for file in benches/channel/chan_04db_s21.txt benches/channel/chan_09db_s21.txt \
    benches/channel/chan_14db_s21.txt channel/board_trace.txt; do
    [ -f "$file" ] || fail "missing $file"
done

# Block parameters of this corner
params=$SIGNOFF_DIR/model_params.txt
rm -f "$params"
bash "$params_script" || fail "$params_script failed"
[ -s "$params" ] || fail "$params_script wrote no $params"

# Training on 14 dB, then jitter tolerance at 10 MHz with 200 ppm on each length
"$program" --params "$params" --channel-dir "$root/benches/channel" --trace "$root/channel/board_trace.txt" \
    --loss 14 --jtol 4,9,14 --codes-out "$SIGNOFF_DIR/model_codes.txt" --eye-out "$SIGNOFF_DIR/model_eye.txt" \
    > "$SIGNOFF_DIR/model_figures.txt" ||
    fail "tristeq_model failed (see $SIGNOFF_DIR/model_figures.txt)"
grep -q '^sj_tolerance_uipp = ' "$SIGNOFF_DIR/model_figures.txt" || fail "tristeq_model printed no sj_tolerance_uipp"
cat "$SIGNOFF_DIR/model_figures.txt"
