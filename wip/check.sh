#!/bin/sh
# Checks of a work-in-progress cell (wip/<cell>/, not a library cell, not in make test) with the project's own
# check scripts, into build/wip/: Magic drc(full) and the KLayout deck between taps, netgen LVS against its hand
# schematic, OpenROAD pin access, and the domino benches (function and charge sharing at tt and ss, hold at ff
# and tt) on its extraction. Usage: wip/check.sh <cell>   (env PDK_ROOT, PDK)
top=$(cd "$(dirname "$0")/.." && pwd); cell=$1
[ -f "$top/wip/$cell/layout.tcl" ] || { echo "wip/check.sh: no wip/$cell/layout.tcl" >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"; export PDK_ROOT PDK
B=$top/build/wip; export BUILD=$B; mkdir -p "$B/results"
cd "$top"
CELL=voltdom__tap_1 scripts/magic.sh scripts/build_cell.tcl >"$B/build-tap.log" 2>&1
CELL=$cell CELL_DIR=$top/wip/$cell scripts/magic.sh scripts/build_cell.tcl >"$B/build-$cell.log" 2>&1 || { tail -3 "$B/build-$cell.log"; exit 1; }
scripts/check.sh drc_magic $cell; scripts/check.sh drc_klayout $cell; scripts/check.sh lvs $cell "$top/wip/$cell/$cell.spice"
TLEF=$top/views/voltdom.tlef LEF=$B/lef/$cell.lef CELL=$cell OUT=$B/results/access-$cell.res TABLE=$B/access-$cell.md \
    openroad -exit -no_init scripts/pin_access_drt.tcl >"$B/access-$cell.log" 2>&1
export VD_MODEL_DIR=$top/wip/$cell
for m in "func tt 1.80 25" "func ss 1.60 100" "hold ff 1.80 100" "hold tt 1.80 25"; do
    set -- $m; tclsh bench/domino/domino_bench.tcl $m "$B/bench-$cell/$1-$2" "$B/spice/$cell.pex.spice" >"$B/bench-$cell-$1-$2.txt" 2>&1 &
done
wait
cat "$B"/results/*-$cell.res "$B"/bench-$cell-*.txt
