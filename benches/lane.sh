#!/bin/bash
# Lane bench: this corner's block parameters, rx_logic trained on the model over the 14 dB
# channel, then PRBS7 through the whole transistor lane at the trained codes, compared with the
# bits sent and with the model at the same bits, codes and sampling phase
#
# usage: bash benches/lane.sh [--behavioural]
# Run from the project root. Under signoff the SIGNOFF_* variables are set; without them the
# behavioural lane runs at 1.8 V and 27 C in build/lane/behavioural with LANE_CODES or
# codes/lane_codes_behavioural.txt, and no model part. LANE_STANDINS="ctle1 vga" swaps single
# blocks for their stand-ins while debugging; such runs print standin_* figures, which no row
# reads. signoff judges a printed 'name = value' as lane.name.
set -euo pipefail

root=$(pwd)
mode=transistor
if [ "${1:-}" = "--behavioural" ]; then
    mode=behavioural
    shift
fi
if [ $# -ne 0 ]; then
    echo "usage: bash benches/lane.sh [--behavioural]" >&2
    exit 2
fi

fail() {
    echo "lane: $*" >&2
    exit 1
}

# Inputs
tools=${LANE_TOOLS:-$root/build/cmake/tools/lanemeas}
model=${LANE_MODEL:-$root/build/cmake/model/tristeq_model}
parts=${LANE_PARTS:-$root/benches/parts}
channel=${LANE_CHANNEL:-$root/benches/channel/chan_14db.spice}
top=$root/spice/rx_lane.spice
codes=${LANE_CODES:-$root/codes/lane_codes_behavioural.txt}

for file in "$tools/prbsgen" "$tools/lanemeas"; do
    [ -x "$file" ] || fail "missing $file (build the tools first)"
done
if [ "$mode" = transistor ]; then
    [ -z "${LANE_CODES:-}" ] || fail "the transistor lane runs the trained codes, so LANE_CODES is for --behavioural only"
    [ -x "$model" ] || fail "missing $model (build first)"
    for file in "$root/benches/model_params.sh" "$root/benches/channel/chan_14db_s21.txt" "$root/channel/board_trace.txt"; do
        [ -f "$file" ] || fail "missing $file"
    done
fi
for file in "$top" "$channel" "$parts/far_end.spice" "$parts/ac_couple.spice" \
    "$parts/package.spice" "$parts/clocks.spice"; do
    [ -f "$file" ] || fail "missing $file"
done
command -v ngspice > /dev/null || fail "ngspice is not on the path"
tools=$(realpath "$tools")
parts=$(realpath "$parts")
channel=$(realpath "$channel")

if [ -n "${SIGNOFF_DIR:-}" ]; then
    run_dir=$SIGNOFF_DIR
    vdd=${SIGNOFF_VDD:?}
    header=${SIGNOFF_HEADER:?}
    [ -f "$header" ] || fail "missing $header"
elif [ "$mode" = behavioural ]; then
    run_dir=$root/build/lane/behavioural
    mkdir -p "$run_dir"
    vdd=1.8
    header=$run_dir/header.spice
    printf '* nominal corner for a run outside signoff\n.temp 27\n.param vdd=1.8\n' > "$header"
else
    fail "the transistor lane runs under signoff (SIGNOFF_DIR is not set)"
fi

blocks="rx_term ctle1 ctle2 vga slicer thr_dac clkin pi clkbuf divider demux bias decap"
if [ "$mode" = behavioural ]; then
    standins=$blocks
else
    standins=${LANE_STANDINS:-}
    netlist=${SIGNOFF_NETLIST:?}
    [ -f "$netlist" ] || fail "missing $netlist"
fi
for block in $standins; do
    [[ " $blocks " == *" $block "* ]] || fail "LANE_STANDINS: no block named '$block'"
done

# Stimulus
preamble=24
# The tail holds the lane's latency (23 to 25 bits): the ck250 rise that carries the last compared
# bit falls at 86.4 to 87.7 ns at the three corners, and the run ends at 91.5 ns.
tail_bits=32
ui_ps=500
start_ps=100
edge_ps=60
total_bits=$((preamble + 127 + tail_bits))
clock_periods=20
stop_ns=$(awk -v n=$total_bits -v ui=$ui_ps 'BEGIN { printf "%.3f", n * ui / 1000 }')

cd "$run_dir"

# CPU seconds of a command's children, user and system, once it has ended
cpu_of() {
    local seconds
    seconds=$(awk 'NF == 2 && $1 ~ /^[0-9.]+$/ && $2 ~ /^[0-9.]+$/ { printf "%.1f", $1 + $2; found = 1 }
        END { if (!found) exit 1 }' "$1") || fail "cannot read a CPU time from $1"
    echo "$seconds"
}

# A 'name = value' figure of a file, which must be there exactly once and be a number
figure_of() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3; count++ } END { exit count != 1 }' "$1") ||
        fail "$1 holds no single '$2'"
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$1: '$2' is not a number: $value"
    echo "$value"
}

if [ "$mode" = transistor ]; then
    # Block parameters of this corner
    TIMEFORMAT='%3U %3S'
    # model_params.sh runs from the project root; a subshell here would take time's report with it.
    { time bash -c 'cd "$1" && exec bash benches/model_params.sh' params "$root" > params_figures.txt \
        2> params_errors.txt; } 2> params_time.txt ||
        { cat params_errors.txt >&2; fail "benches/model_params.sh failed (see $run_dir/params_errors.txt)"; }
    cpu_params=$(cpu_of params_time.txt)
    [ -s model_params.txt ] || fail "benches/model_params.sh wrote no model_params.txt"
    ck_i_rise_ps=$(figure_of params_figures.txt ck_i_rise_ps)

    # rx_logic trained on the model over the 14 dB channel, with the far end and clocks of this bench
    frame=(--far-end-edges smooth --first-bit-ps $start_ps)
    { time "$model" --params model_params.txt --channel-dir "$root/benches/channel" \
        --trace "$root/channel/board_trace.txt" --loss 14 "${frame[@]}" --ck-i-rise-ps "$ck_i_rise_ps" \
        --codes-out trained_codes.txt > training_figures.txt 2> training_errors.txt; } 2> training_time.txt ||
        { cat training_errors.txt >&2; fail "tristeq_model failed in training (see $run_dir/training_errors.txt)"; }
    cpu_training=$(cpu_of training_time.txt)
    [ -s trained_codes.txt ] || fail "tristeq_model wrote no trained_codes.txt"
    codes=$run_dir/trained_codes.txt
fi
codes=$(realpath "$codes")

# Cells, with any stand-in replacing its block's subcircuit
cells=()
if [ "$mode" = transistor ]; then
    awk -v names="$standins" '
        BEGIN { count = split(names, list, " "); for (i = 1; i <= count; i++) drop[list[i]] = 1 }
        tolower($1) == ".subckt" && (tolower($2) in drop) { skip = 1 }
        !skip { print }
        skip && tolower($1) == ".ends" { skip = 0 }
    ' "$netlist" > lane_cells.spice
    cells+=("$run_dir/lane_cells.spice")
fi
if [ -n "$standins" ]; then
    cells+=("$root/benches/behavioural/common.spice")
    for block in $standins; do
        cells+=("$root/benches/behavioural/$block.spice")
    done
fi

printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n' > .spiceinit
"$tools/prbsgen" --out . --preamble $preamble --tail $tail_bits --ui-ps $ui_ps --start-ps $start_ps \
    --edge-ps $edge_ps --edges smooth

# Codes: register fields as unsigned integers, bit 0 the LSB
declare -A width=(
    [ctle_code]=4 [vga_gain]=3 [mute]=1 [thr_a]=7 [thr_b]=7
    [trim_d0]=6 [trim_d1]=6 [trim_e0]=6 [trim_e1]=6 [pi_code_d]=7 [pi_code_m]=7
)
declare -A code
line_number=0
while IFS= read -r line || [ -n "$line" ]; do
    line_number=$((line_number + 1))
    line=${line%%#*}
    read -r -a fields <<< "$line" || true
    [ ${#fields[@]} -eq 0 ] && continue
    [ ${#fields[@]} -eq 2 ] || fail "$codes:$line_number: expected 'name value'"
    name=${fields[0]}
    value=${fields[1]}
    [ -n "${width[$name]:-}" ] || fail "$codes:$line_number: unknown code '$name'"
    [ -z "${code[$name]:-}" ] || fail "$codes:$line_number: '$name' given twice"
    [[ $value =~ ^[0-9]+$ ]] || fail "$codes:$line_number: '$value' is not an unsigned integer"
    value=$((10#$value))
    [ "$value" -lt $((1 << ${width[$name]})) ] || fail "$codes:$line_number: '$value' does not fit ${width[$name]} bits"
    code[$name]=$value
done < "$codes"
for name in "${!width[@]}"; do
    [ -n "${code[$name]:-}" ] || fail "$codes: '$name' is missing"
done

level() {
    if [ "$1" -ne 0 ]; then echo "{vdd}"; else echo 0; fi
}

code_sources() {
    local prefix=$1 value=$2 bits=$3 i
    for ((i = 0; i < bits; i++)); do
        echo "v$prefix$i $prefix$i vss_die $(level $(((value >> i) & 1)))"
    done
}

# A PI code c moves the edge by c/128 of the period. Quadrant 0 mixes I and Q with the
# weight rising, 1 mixes Ib and Q with it falling, 2 Ib and Qb rising, 3 I and Qb falling,
# so a quadrant select only changes where its phase carries no weight.
pi_sources() {
    local prefix=$1 quad=$2 value=$3 i weight en_i en_q
    local quadrant=$((value / 32)) step=$((value % 32))
    case $quadrant in
        0) en_i=1 en_q=1 weight=$step ;;
        1) en_i=0 en_q=1 weight=$((32 - step)) ;;
        2) en_i=0 en_q=0 weight=$step ;;
        3) en_i=1 en_q=0 weight=$((32 - step)) ;;
    esac
    for ((i = 0; i < 32; i++)); do
        echo "v$prefix$i $prefix$i vss_die $(level $((i < weight)))"
    done
    echo "v${quad}_i ${quad}_i vss_die $(level $en_i)"
    echo "v${quad}_ib ${quad}_ib vss_die $(level $((1 - en_i)))"
    echo "v${quad}_q ${quad}_q vss_die $(level $en_q)"
    echo "v${quad}_qb ${quad}_qb vss_die $(level $((1 - en_q)))"
}

lane_pins() {
    local bus i
    echo "+ pad_p pad_n ck_i ck_q ck_ib ck_qb ibias_in"
    echo "+ ctle0 ctle1 ctle2 ctle3 mute gain0 gain1 gain2"
    echo "+ $(echo tha{0..6} thb{0..6})"
    for bus in trd0_ trd1_ tre0_ tre1_; do
        echo "+ $(for i in {0..5}; do printf '%s%d ' $bus $i; done)"
    done
    echo "+ $(echo wd{0..31}) qd_i qd_q qd_ib qd_qb"
    echo "+ $(echo wm{0..31}) qm_i qm_q qm_ib qm_qb"
    echo "+ $(echo data{0..7} err{0..7}) ck250 ck62 vdd_lane vss_die rx_lane"
}

# Circuit, shared by the operating-point seed and the transient
{
    echo "* Tristeq lane circuit ($mode blocks), written by benches/lane.sh"
    for file in "${cells[@]}"; do
        echo ".include $file"
    done
    echo ".include $top"
    echo ".include $channel"
    for part in far_end ac_couple package clocks; do
        echo ".include $parts/$part.spice"
    done
    echo ".include far_end_source.spice"
    echo ".include aggressor_source.spice"
    echo
    echo "* supply through the package, with the lane's current sensed at its pin"
    echo "vboard vdd_board 0 {vdd}"
    echo "xpackage vdd_board 0 vdd_die vss_die package"
    echo "xneighbour vdd_die vss_die neighbour"
    echo "vsense vdd_die vdd_lane 0"
    echo
    echo "* far end, aggressor and channel"
    echo "xfar far_src_p far_src_n far_p far_n far_end"
    echo "xaggressor agg_src_p agg_src_n agg_p agg_n far_end"
    echo "xchannel far_p far_n agg_p agg_n rx_p rx_n agg_rx_p agg_rx_n 0 chan_14db"
    echo "xaggressor_load agg_rx_p agg_rx_n aggressor_load"
    echo "xcouple rx_p rx_n pad_p pad_n ac_couple"
    echo
    echo "* clocks and bias"
    echo "xclocks ck_i ck_q ck_ib ck_qb smooth_clock_source"
    echo "xbias ibias_in bias_source"
    echo
    echo "* codes from $codes"
    code_sources ctle $((code[ctle_code])) 4
    echo "vmute mute vss_die $(level $((code[mute])))"
    code_sources gain $((code[vga_gain])) 3
    code_sources tha $((code[thr_a])) 7
    code_sources thb $((code[thr_b])) 7
    code_sources trd0_ $((code[trim_d0])) 6
    code_sources trd1_ $((code[trim_d1])) 6
    code_sources tre0_ $((code[trim_e0])) 6
    code_sources tre1_ $((code[trim_e1])) 6
    pi_sources wd qd $((code[pi_code_d]))
    pi_sources wm qm $((code[pi_code_m]))
    echo
    echo "xlane"
    lane_pins
    echo
    echo "* logic inputs on the word outputs"
    for net in data{0..7} err{0..7} ck250 ck62; do
        echo "cload_$net $net vss_die 10f"
    done
    echo
    echo "* KLU runs the transistor lane about three times faster than the default solver."
    echo ".options klu"
    echo ".csparam half_vdd={vdd/2}"
} > lane_circuit.spice

# Operating-point seed. At ff and -40 C the lane finds no operating point by itself (gmin and
# source stepping fail, and ngspice's transient operating point ran for over 50 CPU minutes),
# but it converges at once from the 27 C solution of the same corner, so every corner starts
# from that solution through .nodeset.
temp_lines=$(grep -c -i '^\.temp ' "$header" || true)
[ "$temp_lines" -eq 1 ] || fail "$header holds $temp_lines .temp lines, expected one"
temperature=$(awk 'tolower($1) == ".temp" { print $2 }' "$header")
[[ $temperature =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$header: '.temp $temperature' is not a temperature"
sed 's/^\.[tT][eE][mM][pP] .*/.temp 27/' "$header" > seed_header.spice
{
    echo "* Tristeq lane operating point at 27 C, the seed of the transient's, written by benches/lane.sh"
    echo ".include seed_header.spice"
    echo ".include lane_circuit.spice"
    echo ".control"
    echo "set num_threads=1"
    echo "save all"
    echo "op"
    echo "print all > seed_op.txt"
    echo "quit"
    echo ".endc"
    echo ".end"
} > seed.sp
TIMEFORMAT='%3U %3S'
rm -f seed_op.txt
{ time ngspice -b seed.sp > seed.log 2>&1; } 2> seed_time.txt ||
    fail "ngspice exited with status $? on the operating-point seed (see $run_dir/seed.log)"
cpu_seed=$(cpu_of seed_time.txt)
[ -s seed_op.txt ] || fail "the operating-point seed wrote no seed_op.txt (see $run_dir/seed.log)"
# Only the lane's own nodes get a nodeset. ngspice searches a nodeset node's whole matrix row at
# every operating-point iteration, which cost about 45 CPU s at ff for the 3,200 nodes with the
# channel's, and the channel, package and sources need no seed.
lane_nodes='^(xlane[.]|(data|err)[0-7]$|ck250$|ck62$|ibias_in$|pad_[pn]$|ck_(i|q|ib|qb)$|vdd_die$|vss_die$|vdd_lane$)'
awk -v keep="$lane_nodes" '
    $2 == "=" && $1 !~ /#/ && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ && $1 ~ keep { printf ".nodeset v(%s)=%s\n", $1, $3; count++ }
    NF && !($2 == "=" && NF == 3) { bad++ }
    END { exit !(count > 100 && !bad) }' seed_op.txt > seed_nodeset.spice ||
    fail "seed_op.txt is not a list of node voltages (see $run_dir/seed.log)"

# Step limit. Below 0 C the divider, demux, slicers and clock stages switch so fast that a 20 ps
# trapezoidal step across one of them often fails to converge, and ngspice spends 100 Newton
# iterations on each failure before it cuts the step. At ff and -40 C that was 138 failures and a
# third of the iterations. A 12.5 ps limit failed once, took 19 % fewer iterations in all and
# moved the eye by 0.05 mV and 0.15 ps, where 15 ps still failed 67 times. The warm corners fail
# 1 to 3 steps a run and keep 20 ps.
max_step_ps=20
if awk -v t="$temperature" 'BEGIN { exit !(t < 0) }'; then
    max_step_ps=12.5
fi

# Deck
{
    echo "* Tristeq lane bench ($mode blocks), written by benches/lane.sh"
    echo ".include $header"
    echo ".include lane_circuit.spice"
    echo ".include seed_nodeset.spice"
    echo
    echo "* The clocks and data carry no breakpoints, so truncation error sets the step up to the"
    echo "* $max_step_ps ps limit, and Newton iterations set the cost. These tolerances took 17 to 23 % fewer"
    echo "* iterations at the three corners and moved the eye by at most 0.22 mV and 0.56 ps. Gear,"
    echo "* trtol=30 and a 40 ps limit took more."
    echo ".options method=trap trtol=12 reltol=3e-3 abstol=1e-10 vntol=1e-5"
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "save v(xlane.sp) v(xlane.sn) v(xlane.ck_d) v(xlane.ck_d_b) v(ck_i) v(ck250) $(echo v\(data{0..7}\)) i(vsense)"
    echo "tran 5p ${stop_ns}n 0 ${max_step_ps}p"
    echo "rusage time traniter tranpoints accept rejected"
    echo "let vdiff = v(xlane.sp) - v(xlane.sn)"
    echo "let ck_d = v(xlane.ck_d)"
    echo "let ck_d_b = v(xlane.ck_d_b)"
    echo "let isupply = i(vsense)"
    echo "wrdata lane_record.txt vdiff ck_d ck_d_b v(ck250) $(echo v\(data{0..7}\)) isupply"
    echo "* ck_i's rise and ck_d's next rise, both at the pins and in ps after 60 ns, in each of"
    echo "* $clock_periods periods once the lane has settled. The steps fall at a different place on"
    echo "* each edge, and a single ck_i rise read up to 3 ps off at ff, so the bench averages them."
    echo "let period = 1"
    echo "while period <= $clock_periods"
    echo "let t_ck_i = -1"
    echo "let t_ck_d = -1"
    echo "meas tran t_ck_i when v(ck_i)=\$&half_vdd rise=\$&period from=60n"
    echo "let t_from = t_ck_i"
    echo "meas tran t_ck_d when v(xlane.ck_d)=\$&half_vdd rise=1 from=\$&t_from"
    echo "let ck_i_ps = (t_ck_i - 60e-9) * 1e12"
    echo "let ck_d_ps = (t_ck_d - 60e-9) * 1e12"
    echo "echo lane_clock \$&period \$&ck_i_ps \$&ck_d_ps"
    echo "let period = period + 1"
    echo "end"
    echo "quit"
    echo ".endc"
    echo ".end"
} > lane.sp

# Simulation, with its CPU time kept as a figure
TIMEFORMAT='%3U %3S'
{ time ngspice -b lane.sp > ngspice.log 2>&1; } 2> ngspice_time.txt ||
    fail "ngspice exited with status $? (see $run_dir/ngspice.log)"
read -r user_s system_s < ngspice_time.txt || true
[[ ${user_s:-} =~ ^[0-9]+\.[0-9]+$ && ${system_s:-} =~ ^[0-9]+\.[0-9]+$ ]] ||
    fail "cannot read ngspice's CPU time from ngspice_time.txt"
cpu_s=$(awk -v user="$user_s" -v kernel="$system_s" 'BEGIN { printf "%.1f", user + kernel }')
if grep -E -i -q "^(error|.*\berror:)|timestep too small|singular matrix|no such vector|cannot (find|open)" ngspice.log; then
    grep -E -i "error|timestep too small|singular matrix|no such vector|cannot (find|open)" ngspice.log | head -5 >&2
    fail "ngspice reported a problem (see $run_dir/ngspice.log)"
fi
[ -s lane_record.txt ] || fail "ngspice wrote no lane_record.txt"
last_ns=$(awk 'END { printf "%.3f", $1 * 1e9 }' lane_record.txt)
awk -v last="$last_ns" -v stop="$stop_ns" 'BEGIN { exit !(last >= stop - 0.01) }' ||
    fail "the transient stopped at $last_ns ns of $stop_ns ns"

# Measurement
"$tools/lanemeas" --record lane_record.txt --sent sent_bits.txt --vdd "$vdd" --eye lane_eye.txt > figures.txt ||
    fail "lanemeas failed"
echo "lane.cpu_s = $cpu_s" >> figures.txt
echo "lane.cpu_s_seed = $cpu_seed" >> figures.txt

# The model at the lane's own bits, codes and ck_i edge, random terms off
if [ "$mode" = transistor ]; then
    # Each ck_i rise must follow the last by one period, and its ck_d rise must come within one
    clock_figures=$(awk -v periods=$clock_periods '
        $1 == "lane_clock" {
            count++
            if ($2 != count || $3 < 0 || $4 <= $3 || $4 - $3 >= 1000) bad = 1
            if (count > 1 && ($3 - previous < 950 || $3 - previous > 1050)) bad = 1
            previous = $3
            phase += $3 - 1000 * (count - 1)
            delay += $4 - $3
        }
        END {
            if (count != periods || bad) exit 1
            phase /= count
            printf "%.3f %.3f\n", (phase % 1000 + 1000) % 1000, delay / count
        }' ngspice.log) ||
        fail "no $clock_periods ck_i and ck_d rises measured in the lane (see the lane_clock lines of $run_dir/ngspice.log)"
    read -r lane_ck_i_ps lane_ck_d_after_ps <<< "$clock_figures"

    TIMEFORMAT='%3U %3S'
    { time "$model" --params model_params.txt --channel-dir "$root/benches/channel" \
        --trace "$root/channel/board_trace.txt" --loss 14 "${frame[@]}" --ck-i-rise-ps "$lane_ck_i_ps" \
        --codes trained_codes.txt --no-random --sent sent_bits.txt --words 1024 --eye-out model_eye.txt \
        > compare_figures.txt 2> compare_errors.txt; } 2> compare_time.txt ||
        { cat compare_errors.txt >&2; fail "tristeq_model failed at the lane's codes (see $run_dir/compare_errors.txt)"; }
    cpu_compare=$(cpu_of compare_time.txt)

    lane_eye=$(figure_of figures.txt lane.eye_height_mv)
    lane_margin=$(figure_of figures.txt lane.sampling_margin_ps)
    lane_offset=$(figure_of figures.txt lane.eye_centre_offset_ps)
    model_eye=$(figure_of compare_figures.txt eye_height_mv)
    model_margin=$(figure_of compare_figures.txt sampling_margin_ps)
    model_offset=$(figure_of compare_figures.txt eye_centre_offset_ps)
    model_ck_d_after_ps=$(figure_of compare_figures.txt ck_d_after_ck_i_ps)
    model_disagreements=$(figure_of compare_figures.txt eye_sign_disagreements)
    awk -v a="$lane_eye" -v b="$lane_margin" 'BEGIN { exit !(a != 0 && b != 0) }' ||
        fail "the transistor eye height or margin is zero, so the model's error has no scale"
    training_lines=()
    for name in training_failed cdr_locked model_bit_errors checker_errors ber_estimate eye_height_mv \
        sampling_margin_ps eye_centre_offset_ps ctle_code vga_gain thr_a thr_b trim_d0 trim_d1 trim_e0 \
        trim_e1 pi_code_d pi_code_m; do
        value=$(figure_of training_figures.txt $name)
        training_lines+=("lane.training_${name#training_} = $value")
    done
    params_clock_delay_ps=$(figure_of params_figures.txt clock_delay_ps)
    {
        printf '%s\n' "${training_lines[@]}"
        echo "lane.params_clock_delay_ps = $params_clock_delay_ps"
        echo "lane.params_ck_i_rise_ps = $ck_i_rise_ps"
        echo "lane.ck_i_rise_ps = $lane_ck_i_ps"
        echo "lane.model_eye_height_mv = $model_eye"
        echo "lane.model_sampling_margin_ps = $model_margin"
        echo "lane.model_eye_centre_offset_ps = $model_offset"
        echo "lane.model_sign_disagreements = $model_disagreements"
        awk -v t="$lane_eye" -v m="$model_eye" 'BEGIN { d = m - t; printf "lane.model_eye_error_pct = %.2f\n", 100 * (d < 0 ? -d : d) / (t < 0 ? -t : t) }'
        awk -v t="$lane_margin" -v m="$model_margin" 'BEGIN { d = m - t; printf "lane.model_margin_error_pct = %.2f\n", 100 * (d < 0 ? -d : d) / (t < 0 ? -t : t) }'
        # A positive phase error means the transistor lane samples later in the eye than the model.
        awk -v t="$lane_offset" -v m="$model_offset" 'BEGIN { printf "lane.phase_error_ps = %.2f\n", m - t }'
        echo "lane.ck_d_after_ck_i_ps = $lane_ck_d_after_ps"
        echo "lane.model_ck_d_after_ck_i_ps = $model_ck_d_after_ps"
        awk -v t="$lane_ck_d_after_ps" -v m="$model_ck_d_after_ps" 'BEGIN { d = t - m; d -= 1000 * int((d + (d < 0 ? -500 : 500)) / 1000);
            printf "lane.clock_edge_error_ps = %.2f\n", d }'
        echo "lane.cpu_s_params = $cpu_params"
        echo "lane.cpu_s_training = $cpu_training"
        echo "lane.cpu_s_compare = $cpu_compare"
        awk -v a="$cpu_params" -v b="$cpu_training" -v c="$cpu_s" -v d="$cpu_compare" -v e="$cpu_seed" \
            'BEGIN { printf "lane.cpu_s_total = %.1f\n", a + b + c + d + e }'
    } >> figures.txt
fi

if [ -n "$standins" ]; then
    echo "lane: stand-ins for $standins" >&2
    sed 's/^lane\./standin_/' figures.txt
else
    sed 's/^lane\.//' figures.txt
fi
