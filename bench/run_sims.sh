#!/bin/sh
# Simulation checks on Magic's extracted netlists with parasitic caps (issue 2, item 5):
# spare gates vs their Verilog model, tie cells, antenna diode, decap, fill, tap; corners
# tt 1.80 V 25 C and ss 1.60 V 100 C. Writes $BUILD/results/sim-<cell>.res and sim-damage.res
# (damage tests: hand-made broken netlists in tests/cases/sim_*.spice must be rejected).
# Every limit and its reason is in bench/sims.py (LIMITS). Usage: [BUILD=/abs/build] bench/run_sims.sh [run tt|ss | judge]
# (no argument: both corners in turn, then the judge; make runs each corner as a target of its own)
set -e
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
export PDK_ROOT PDK
BUILD=${BUILD:-$here/../build}
export BUILD
for t in ngspice iverilog vvp python3; do
  command -v $t >/dev/null 2>&1 || { echo "run_sims.sh: $t not found" >&2; exit 2; }
done
exec python3 "$here/sims.py" "$@"
