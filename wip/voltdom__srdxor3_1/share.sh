#!/bin/sh
# Work in progress (not a library cell, not in make test): the dual-rail XOR3's worst charge-sharing sequence,
# found on its hand-written schematic by the domino bench (switch-level search + every pair of words simulated)
# at tt and ss, and its keeper hold at ff and tt. No layout exists yet, so the netlist is the schematic with the
# sizes filled in, each pull-down nFET given the diffusion of a shared contact column as Magic extracts it in the
# drawn SR cells (ad=as=0.0609 pd=ps=0.71, from voltdom__srdmaj3_1), and 0.5 fF of wiring on every inner node and
# 1 fF on each dynamic node (estimates, until a layout is extracted).
# Usage: wip/voltdom__srdxor3_1/share.sh   (env PDK_ROOT, PDK; writes build/wip/srdxor3/)
here=$(cd "$(dirname "$0")" && pwd); top=$(cd "$here/../.." && pwd)
: "${BUILD:=$top/build}"; out=$BUILD/wip/srdxor3; mkdir -p "$out"
cell=voltdom__srdxor3_1
tclsh "$top/scripts/schematic.tcl" "$here/$cell.spice" "$out/$cell.filled.spice" || exit 1
awk '/^XMN[0-9]/ {print $0 " ad=0.0609 pd=0.71 as=0.0609 ps=0.71"; next}
     /^\.ends/ {n=split("m1 m2 p q m1n m2n pn qn", a, " "); for (i = 1; i <= n; i++) print "CW" i " " a[i] " VGND 0.5f";
                print "CWX X VGND 1f"; print "CWXN X_N VGND 1f"}
     {print}' "$out/$cell.filled.spice" >"$out/$cell.pex.spice"
export VD_MODEL_DIR=$here
for m in "func tt 1.80 25" "func ss 1.60 100" "hold ff 1.80 100" "hold tt 1.80 25"; do
    set -- $m
    tclsh "$top/bench/domino/domino_bench.tcl" $m "$out/$1-$2" "$out/$cell.pex.spice" >"$out/$1-$2.txt" 2>&1 &
done
wait
cat "$out"/*.txt
