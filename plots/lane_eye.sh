#!/bin/sh
# usage: sh plots/lane_eye.sh RUN_DIR LABEL
# Draws doc/plots/lane_eye.png from RUN_DIR/lane_eye.txt, written by benches/lane.sh.
set -eu
run_dir=${1:?usage: sh plots/lane_eye.sh RUN_DIR LABEL}
label=${2:?usage: sh plots/lane_eye.sh RUN_DIR LABEL}
[ -s "$run_dir/lane_eye.txt" ] || { echo "lane_eye.sh: missing $run_dir/lane_eye.txt" >&2; exit 1; }
gnuplot -e "eye='$run_dir/lane_eye.txt'; output='doc/plots/lane_eye.png'; label='$label'" plots/lane_eye.gp
