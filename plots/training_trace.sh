# Generates doc/plots/training_trace.png: rx_logic training the lane on the bit-by-bit model over 14 dB, tt parameters
set -eu
cd "$(dirname "$0")/.."

model=build/cmake/model/tristeq_model
params=tests/cases/model/params_tt_measured.txt
seed=1
work=build/plots/training_trace
[ -x "$model" ] || { echo "training_trace: missing $model (run make build first)" >&2; exit 1; }
command -v gnuplot > /dev/null || { echo "training_trace: gnuplot not found" >&2; exit 1; }
mkdir -p "$work" doc/plots

# the lane bench's frame, with ck_i at the model's default 25 ps as the logic bench has it
"$model" --params "$params" --channel-dir benches/channel --trace channel/board_trace.txt --loss 14 \
    --far-end-edges smooth --first-bit-ps 100 --ck-i-rise-ps 25 --seed $seed \
    --trace-out "$work/training_trace.txt" > "$work/figures.txt"

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$work/figures.txt" ||
        { echo "training_trace: tristeq_model printed no $1" >&2; exit 1; }
}
words=$(figure training_words)
run="model (tristeq_model): parameters measured at tt, 14 dB channel, PRBS31, 0 ppm, seed $seed"
detail="$words training words, $(figure bits_simulated) bits simulated with the error-rate run after them,"
detail="$detail RJ $(figure random_jitter_ps_rms) ps rms, noise $(figure random_noise_mv_rms) mV rms"
gnuplot -e "trace='$work/training_trace.txt'; output='doc/plots/training_trace.png'; run='$run'; detail='$detail'" \
    plots/training_trace.gp
echo "wrote doc/plots/training_trace.png"
