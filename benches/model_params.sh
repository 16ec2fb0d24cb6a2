#!/bin/bash
# Block decks that give the bit-by-bit model its parameters at one corner
#
# usage: bash benches/model_params.sh
# Run from the project root under signoff, which sets the SIGNOFF_* variables. The decks in
# benches/model run in $SIGNOFF_DIR/model_params, two at a time, and model_params.txt is written
# to $SIGNOFF_DIR. signoff judges a printed 'name = value' as BENCH.name.
set -euo pipefail

root=$(pwd)

fail() {
    echo "model_params: $*" >&2
    exit 1
}

# Inputs
[ $# -eq 0 ] || fail "usage: bash benches/model_params.sh (no arguments)"
run_dir=${SIGNOFF_DIR:-}
header=${SIGNOFF_HEADER:-}
netlist=${SIGNOFF_NETLIST:-}
corner=${SIGNOFF_CORNER:-}
vdd=${SIGNOFF_VDD:-}
temp=${SIGNOFF_TEMP:-}
for name in run_dir header netlist corner vdd temp; do
    [ -n "${!name}" ] || fail "runs under signoff only (SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _VDD and _TEMP)"
done
[ -d "$run_dir" ] || fail "missing run folder $run_dir"
decks=$root/benches/model
parts=$root/benches/parts
tool=$decks/model_params.py
for file in "$header" "$netlist" "$tool" "$root/benches/pi_step_lines.py" "$parts/clocks.spice" \
    "$parts/package.spice" "$parts/ac_couple.spice"; do
    [ -f "$file" ] || fail "missing $file"
done
command -v ngspice > /dev/null || fail "ngspice is not on the path"
command -v python3 > /dev/null || fail "python3 is not on the path"

work=$run_dir/model_params
rm -rf "$work" "$run_dir/model_params.txt"
mkdir -p "$work"
cp "$decks"/*.sp "$decks"/*.spice "$work"/
cd "$work"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n' > .spiceinit
{
    echo "* models, corner and cells of this run, written by benches/model_params.sh"
    echo ".include $header"
    echo ".include $netlist"
    for part in clocks package ac_couple; do
        echo ".include $parts/$part.spice"
    done
} > common.spice

# One deck in ngspice, with its CPU time kept beside its log. A deck fails on a non-zero exit,
# on any error ngspice reports, and on a result it marks as failed.
run_deck() {
    local deck=$1 status=0
    ( TIMEFORMAT='%U %S'; time ngspice -b "$deck.sp" > "$deck.log" 2> "$deck.err" ) 2> "$deck.cpu" || status=$?
    if [ "$status" -ne 0 ]; then
        echo "model_params: ngspice exited with status $status on $deck.sp (see $work/$deck.log)" >&2
        return 1
    fi
    if grep -E -i -q "^(error|.*\berror\b)|timestep too small|singular matrix|no such vector|cannot (find|open)|failed!" \
        "$deck.log" "$deck.err"; then
        grep -E -i "error|timestep too small|singular matrix|no such vector|cannot (find|open)|failed!" \
            "$deck.log" "$deck.err" | head -5 >&2
        echo "model_params: ngspice reported a problem in $deck.sp (see $work/$deck.log)" >&2
        return 1
    fi
    if grep -q "^mp fail" "$deck.log"; then
        grep "^mp fail" "$deck.log" | head -5 >&2
        echo "model_params: $deck.sp failed a check" >&2
        return 1
    fi
}

value() {
    python3 "$tool" value "$@"
}

# Front end at code 0: common modes and the seed of every later operating point
run_deck fe_op || exit 1
python3 "$tool" nodeset front_end_op.raw front_end_nodeset.spice || fail "no node voltages from fe_op"
ctle1_cm=$(value fe_op.log op ctle1_cm_v)
ctle2_cm=$(value fe_op.log op ctle2_cm_v)
echo ".param ctle1_cm=$ctle1_cm" > stage_inputs.spice
echo ".param ctle2_cm=$ctle2_cm" > vga_inputs.spice

# Threshold DAC, slicer, then the clock path: a code sweep on estimated clock loads, and two
# short decks that time a few codes on the lane's slicers, divider and demuxes and on the
# estimates, whose difference corrects the sweep
lane_clock() {
    run_deck thr_dac || return 1
    local slicer_cm vcm threshold threshold_cm
    slicer_cm=$(value fe_op.log op slicer_cm_v) || return 1
    vcm=$(value fe_op.log op vcm_v) || return 1
    read -r threshold threshold_cm <<< "$(value thr_dac.log dac 32)"
    [ -n "$threshold_cm" ] || { echo "model_params: no DAC output at code 32" >&2; return 1; }
    echo ".param slicer_cm=$slicer_cm data_thr_cm=$vcm error_thr_cm=$threshold_cm threshold_diff=$threshold" \
        > slicer_inputs.spice
    run_deck slicer || return 1

    python3 "$tool" pi-sweep --output pi_sweep.spice || return 1
    run_deck clock_path || return 1
    python3 "$tool" offset-lines --output offset_lines.spice || return 1
    run_deck clock_offset || return 1
    run_deck clock_offset_est || return 1

    # The sweep's current, with the lane loads' extra current from the offset decks
    local front_ma clock_ma lane_ma estimate_ma
    front_ma=$(value fe_op.log op front_end_ma) || return 1
    clock_ma=$(value clock_path.log clock_path_ma) || return 1
    lane_ma=$(value clock_offset.log offset_ma lane) || return 1
    estimate_ma=$(value clock_offset_est.log offset_ma est) || return 1
    awk -v a="$front_ma" -v b="$clock_ma" -v c="$lane_ma" -v d="$estimate_ma" \
        'BEGIN { printf ".param lane_ma=%.6g\n", a + b + c - d }' > ripple_inputs.spice
    run_deck supply_ripple || return 1
}

lane_front_end() {
    run_deck front_end || return 1
    run_deck front_end_noise || return 1
    run_deck stage_dc || return 1
    run_deck vga_dc || return 1
}

lane_clock &
clock_job=$!
lane_front_end &
front_job=$!
status=0
wait $clock_job || status=1
wait $front_job || status=1
[ "$status" -eq 0 ] || fail "a deck failed (logs in $work)"

# Parameter file and figures
logs=(fe_op front_end front_end_noise stage_dc vga_dc thr_dac slicer clock_path clock_offset clock_offset_est
    supply_ripple)
python3 "$tool" assemble --corner "$corner" --vdd "$vdd" --temp "$temp" --wave clock_path_wave.txt \
    --offset-waves clock_offset_wave.txt clock_offset_est_wave.txt --output "$run_dir/model_params.txt" \
    "${logs[@]/%/.log}" > figures.txt ||
    fail "the results do not make a parameter file"
cat figures.txt

total=0
for deck in "${logs[@]}"; do
    seconds=$(awk 'NF == 2 && $1 ~ /^[0-9.]+$/ && $2 ~ /^[0-9.]+$/ { printf "%.1f", $1 + $2; found = 1 }
        END { if (!found) exit 1 }' "$deck.cpu") || fail "no CPU time for $deck"
    echo "cpu_s_$deck = $seconds"
    total=$(awk -v a="$total" -v b="$seconds" 'BEGIN { printf "%.1f", a + b }')
done
echo "cpu_s_total = $total"
