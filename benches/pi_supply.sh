#!/bin/bash
# Supply push of the clock path on the lane's clock loads at one corner: a screen of ten PI codes
# read 2 ns after each 50 mV step, then the settled push, read 50 ns after each step, at the codes
# where the screen pushes most
#
# usage: bash benches/pi_supply.sh
# Run from the project root under signoff, which sets the SIGNOFF_* variables. PI_SUPPLY_WORST
# sets how many of the screen's worst codes are read settled (3), PI_SUPPLY_CODES names the codes
# instead ("screen" for all ten), and PI_SUPPLY_JOBS how many settled decks run at once (2,
# because each holds about 2 GB).
# signoff judges a printed 'name = value' as pi_supply.name.
set -euo pipefail

root=$(pwd)

fail() {
    echo "pi_supply: $*" >&2
    exit 1
}

# Inputs
[ $# -eq 0 ] || fail "usage: bash benches/pi_supply.sh (no arguments)"
run_dir=${SIGNOFF_DIR:-}
header=${SIGNOFF_HEADER:-}
netlist=${SIGNOFF_NETLIST:-}
for name in run_dir header netlist; do
    [ -n "${!name}" ] || fail "runs under signoff only (SIGNOFF_DIR, _HEADER and _NETLIST)"
done
[ -d "$run_dir" ] || fail "missing run folder $run_dir"
worst=${PI_SUPPLY_WORST:-3}
jobs=${PI_SUPPLY_JOBS:-2}
[[ "$worst" =~ ^[1-9][0-9]*$ ]] || fail "PI_SUPPLY_WORST must be a count, not '$worst'"
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || fail "PI_SUPPLY_JOBS must be a count, not '$jobs'"
benches=$root/benches
for file in "$header" "$netlist" "$benches/parts/clocks.spice" "$benches/pi_supply_screen.sp" \
    "$benches/pi_supply_settled.sp" "$benches/pi_supply_path.spice" "$benches/pi_supply_lines.spice" \
    "$benches/pi_supply_lines.py" "$benches/pi_supply_report.py"; do
    [ -f "$file" ] || fail "missing $file"
done
command -v ngspice > /dev/null || fail "ngspice is not on the path"
command -v python3 > /dev/null || fail "python3 is not on the path"

work=$run_dir/pi_supply
rm -rf "$work"
mkdir -p "$work"

# A deck's folder: the deck, the clock path, the corner's models and cells
deck_folder() {
    local folder=$1 deck=$2
    mkdir -p "$folder"
    cp "$benches/$deck" "$benches/pi_supply_path.spice" "$folder"/
    printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n' \
        > "$folder/.spiceinit"
    {
        echo "* models, corner and cells of this run, written by benches/pi_supply.sh"
        echo ".include $header"
        echo ".include $netlist"
        echo ".include $benches/parts/clocks.spice"
    } > "$folder/common.spice"
}

# One deck in ngspice, with its CPU time kept beside its log. A deck fails on a non-zero exit and
# on any error ngspice reports.
run_deck() {
    local folder=$1 deck=$2 status=0
    ( cd "$folder" && TIMEFORMAT='%U %S' && { time ngspice -b "$deck.sp" > "$deck.log" 2> "$deck.err"; } \
        2> "$deck.cpu" ) || status=$?
    if [ "$status" -ne 0 ]; then
        echo "pi_supply: ngspice exited with status $status on $deck.sp (see $folder/$deck.log)" >&2
        return 1
    fi
    if grep -E -i -q "^(error|.*\berror\b)|timestep too small|singular matrix|no such vector|cannot (find|open)" \
        "$folder/$deck.log" "$folder/$deck.err"; then
        grep -E -i "error|timestep too small|singular matrix|no such vector|cannot (find|open)" \
            "$folder/$deck.log" "$folder/$deck.err" | head -5 >&2
        echo "pi_supply: ngspice reported a problem in $deck.sp (see $folder/$deck.log)" >&2
        return 1
    fi
}

cpu_seconds() {
    awk 'NF == 2 && $1 ~ /^[0-9.]+$/ && $2 ~ /^[0-9.]+$/ { printf "%.1f", $1 + $2; found = 1 }
        END { if (!found) exit 1 }' "$1"
}

# Screen
deck_folder "$work/screen" pi_supply_screen.sp
cp "$benches/pi_supply_lines.spice" "$work/screen"/
run_deck "$work/screen" pi_supply_screen || fail "the screen failed"

# Settled codes
case "${PI_SUPPLY_CODES:-}" in
    "")
        codes=$(python3 "$benches/pi_supply_report.py" pick "$work/screen/pi_supply_screen.log" "$worst") ||
            fail "no codes picked from the screen"
        ;;
    screen)
        codes=$(python3 -c "import sys; sys.path.insert(0, '$benches'); import pi_supply_lines as l; \
print(' '.join(str(code) for code in l.SCHEDULE_CODES))") || fail "cannot read the screen's codes"
        ;;
    *)
        codes=$PI_SUPPLY_CODES
        ;;
esac
echo "settled codes: $codes"

folders=()
for code in $codes; do
    [[ "$code" =~ ^[0-9]+$ ]] || fail "not a code: $code"
    folder=$work/settled_$code
    deck_folder "$folder" pi_supply_settled.sp
    python3 "$benches/pi_supply_lines.py" --settled "$code" -o "$folder/pi_supply_settled_lines.spice" ||
        fail "no settled schedule for code $code"
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
        wait -n || true
    done
    # each job leaves its status in its folder, because wait -n may already have reaped it
    ( run_deck "$folder" pi_supply_settled && echo 0 > "$folder/status" || echo 1 > "$folder/status" ) &
    folders+=("$folder")
done
wait
for folder in "${folders[@]}"; do
    [ "$(cat "$folder/status" 2> /dev/null)" = 0 ] || fail "the settled deck in $folder failed"
done

# Figures
logs=()
for folder in "${folders[@]}"; do
    logs+=("$folder/pi_supply_settled.log")
done
python3 "$benches/pi_supply_report.py" report "$work/screen/pi_supply_screen.log" "${logs[@]}" ||
    fail "the runs give no figures"

total=$(cpu_seconds "$work/screen/pi_supply_screen.cpu") || fail "no CPU time for the screen"
echo "cpu_s_screen = $total"
for folder in "${folders[@]}"; do
    seconds=$(cpu_seconds "$folder/pi_supply_settled.cpu") || fail "no CPU time in $folder"
    total=$(awk -v a="$total" -v b="$seconds" 'BEGIN { printf "%.1f", a + b }')
done
echo "cpu_s = $total"
