# Generates doc/plots/layout_ctle1.png: the drawn first CTLE stage, from the GDS that make layout writes
set -eu
cd "$(dirname "$0")/.."

gds=build/layout/ctle1.gds
[ -s "$gds" ] || { echo "layout_ctle1: missing $gds (run make layout first)" >&2; exit 1; }
[ -n "${PYTHON_EXE:-}" ] || { echo "layout_ctle1: PYTHON_EXE must name the Python that has klayout" >&2; exit 1; }
mkdir -p doc/plots
"$PYTHON_EXE" plots/layout.py "$gds" ctle1 doc/plots/layout_ctle1.png
