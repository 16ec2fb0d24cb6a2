# Generates doc/plots/margin_scan.png: the model's bathtub round the data PI code that rx_logic trains over 14 dB, tt parameters
set -eu
cd "$(dirname "$0")/.."

model=build/cmake/model/tristeq_model
params=tests/cases/model/params_tt_measured.txt
seed=1
work=build/plots/margin_scan
[ -x "$model" ] || { echo "margin_scan: missing $model (run make build first)" >&2; exit 1; }
command -v gnuplot > /dev/null || { echo "margin_scan: gnuplot not found" >&2; exit 1; }
mkdir -p "$work" doc/plots

# the run of plots/training_trace.sh, with the bathtub at the codes that it ends on
"$model" --params "$params" --channel-dir benches/channel --trace channel/board_trace.txt --loss 14 \
    --far-end-edges smooth --first-bit-ps 100 --ck-i-rise-ps 25 --seed $seed \
    --bathtub-out "$work/bathtub.txt" > "$work/figures.txt"

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$work/figures.txt" ||
        { echo "margin_scan: tristeq_model printed no $1" >&2; exit 1; }
}
pi_code=$(figure pi_code_d)
earliest=$(figure earliest_sample_ps)
latest=$(figure latest_sample_ps)
words=$(awk '/^# model bathtub/ { for (i = 1; i <= NF; i++) if ($i == "words") print $(i - 1) }' "$work/bathtub.txt")

# Where the estimate crosses 1e-12 on each side of the trained code, interpolated in log(BER)
edges=$(awk -v target=1e-12 '
    !/^#/ && $1 !~ /^offset/ { code[n] = $1; at[n] = $3; ber[n] = $4; if ($1 == 0) own = n; n++ }
    function cross(a, b,   la, lb, f) {
        la = log(ber[a] > 1e-300 ? ber[a] : 1e-300); lb = log(ber[b])
        f = (log(target) - la) / (lb - la)
        return sprintf("%.1f %.1f", at[a] + f * (at[b] - at[a]), code[a] + f * (code[b] - code[a]))
    }
    END {
        left = right = "none none"
        for (i = own; i > 0; i--) if (ber[i - 1] > target) { left = cross(i, i - 1); break }
        for (i = own; i < n - 1; i++) if (ber[i + 1] > target) { right = cross(i, i + 1); break }
        print at[own], left, right
    }' "$work/bathtub.txt")
read -r own_ps left_ps left_codes right_ps right_codes <<EDGES
$edges
EDGES
summary="at 1e-12 the estimate opens from $left_ps to $right_ps ps into the bit; the trained code samples at $own_ps ps,"
summary="$summary $(awk -v a="$left_codes" -v b="$right_codes" 'BEGIN { printf "%.1f codes from the left edge and %.1f from the right", -a, b }')"
echo "margin_scan: $summary"
echo "margin_scan: data samples during the error run after training from $earliest to $latest ps"

# PI codes along the top axis, every eighth from the trained one
codes_axis=$(awk '!/^#/ && $1 !~ /^offset/ && $1 % 8 == 0 { printf "%s\"%d\" %s", sep, ($1 + code + 128) % 128, $3; sep = ", " }' \
    code="$pi_code" "$work/bathtub.txt")

run="model (tristeq_model): parameters measured at tt, 14 dB channel, PRBS31, 0 ppm, seed $seed, ending at PI code $pi_code"
detail="$words words a code after 64 to settle, $(figure bits_simulated) bits simulated with the training,"
detail="$detail RJ $(figure random_jitter_ps_rms) ps rms, noise $(figure random_noise_mv_rms) mV rms"
gnuplot -e "bathtub='$work/bathtub.txt'; output='doc/plots/margin_scan.png'; run='$run'; detail='$detail';
    own_ps=$own_ps; earliest_ps=$earliest; latest_ps=$latest; codes_axis='$codes_axis'" plots/margin_scan.gp
echo "wrote doc/plots/margin_scan.png"
