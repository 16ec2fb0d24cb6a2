#!/bin/sh
# Verilator lint of the logic top, then Yosys synthesis: no latch, cell count
# Takes the rtl folder to check (default: this tree's rtl/).
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=$(cd "${1:-$root/rtl}" && pwd) || exit 1
cd "$(dirname "$rtl")" || exit 1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export TMPDIR=/tmp
status=0

# lint
if verilator --lint-only -Wall -f rtl/files.f --top-module rx_logic >"$work/lint.log" 2>&1 \
   && ! grep -q "%Warning\|%Error" "$work/lint.log"; then
  echo "lint_warnings = 0"
else
  grep "%Warning\|%Error" "$work/lint.log" >&2
  echo "lint: verilator -Wall is not clean" >&2
  status=1
fi

# elaboration and check
# read_slang turns a latch in always_comb into a combinational loop, so loops count as latches.
# A design that already fails here is not synthesised.
files=$(tr '\n' ' ' <rtl/files.f)
if ! yosys -q -l "$work/proc.log" -p "read_slang $files --top rx_logic; proc; \
     tee -q -o $work/check.txt check; tee -q -o $work/proc_stat.txt stat" >/dev/null 2>&1; then
  grep -i "error" "$work/proc.log" >&2
  echo "synthesis: failed" >&2
  exit 1
fi
loops=$(grep -c "found logic loop" "$work/check.txt")
problems=$(sed -n 's/^Found and reported \([0-9][0-9]*\) problems.*/\1/p' "$work/check.txt")
latch_cells=$(awk '/\$dlatch|\$adlatch/ {n += $1} END {print n + 0}' "$work/proc_stat.txt")
if [ -z "$problems" ]; then
  echo "synthesis: no check report" >&2
  exit 1
fi
if [ "$latch_cells" -ne 0 ] || [ "$loops" -ne 0 ] || [ "$problems" -ne 0 ]; then
  echo "latches = $((latch_cells + loops))"
  echo "check_problems = $problems"
  grep -A2 "Warning" "$work/check.txt" | head -20 >&2
  echo "synthesis: latch, loop or other problem found" >&2
  exit 1
fi

# synthesis, generic cells
# Synthesis starts again from the sources, because a design read back after proc synthesises to
# other cell counts.
if ! yosys -q -l "$work/synth.log" -p "read_slang $files --top rx_logic; proc; synth -top rx_logic; \
     tee -q -o $work/stat.txt stat; write_rtlil $work/synth.il" >/dev/null 2>&1; then
  grep -i "error" "$work/synth.log" >&2
  echo "synthesis: failed" >&2
  exit 1
fi
cells=$(awk '/cells$/ {print $1; exit}' "$work/stat.txt")
flops=$(awk '/\$_S?DFF/ {n += $1} END {print n + 0}' "$work/stat.txt")
latch_cells=$(awk '/\$_DLATCH|\$dlatch|\$adlatch/ {n += $1} END {print n + 0}' "$work/stat.txt")
if [ -z "$cells" ]; then
  echo "synthesis: no cell count" >&2
  exit 1
fi
echo "latches = $latch_cells"
echo "check_problems = $problems"
if [ "$latch_cells" -ne 0 ]; then
  echo "synthesis: latch found" >&2
  exit 1
fi
echo "synth_generic_cells = $cells"
echo "synth_flops = $flops"

# mapped to the kit's high-density cells at tt, for an area figure before the flow
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if [ ! -f "$lib" ]; then
  echo "synthesis: missing $lib" >&2
  exit 1
fi
if ! yosys -q -l "$work/map.log" -p "read_rtlil $work/synth.il; \
     dfflibmap -liberty $lib; abc -liberty $lib; opt_clean; tee -o $work/map.txt stat -liberty $lib" \
     >/dev/null 2>&1; then
  echo "synthesis: mapping to sky130_fd_sc_hd failed" >&2
  exit 1
fi
mapped=$(awk '/cells$/ {print $1; exit}' "$work/map.txt")
area=$(awk '/Chip area/ {print $NF; exit}' "$work/map.txt")
[ -n "$mapped" ] && [ -n "$area" ] || { echo "synthesis: no mapped statistics" >&2; exit 1; }
echo "synth_sky130hd_cells = $mapped"
echo "synth_sky130hd_area_um2 = $area"
exit $status
