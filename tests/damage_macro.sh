#!/bin/sh
# Damage (macros): copies of macros/sr_chain under build/damage/macros/ must be rejected by tests/macro_check.sh:
# (a) stage 3's A and B pins wired the other way round (chain signal on B, tie on A) -> LVS against the real
#     hand-written netlist fails; (b) a 0.1 um met2 square dropped beside the strap -> both DRC decks fail.
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"
res=$BUILD/results/damage-macro.res; : >"$res.tmp"
D=$BUILD/damage/macros; rm -rf "$D"; mkdir -p "$D"
copy() {  # copy <name>: macros/sr_chain as folder and cell voltdom__sr_chain_<name>
    f=$D/sr_$1; mkdir -p "$f"; cp "$top/macros/sr_chain/cells" "$f/"
    sed "s/^set cellname voltdom__sr_chain$/set cellname voltdom__sr_chain_$1/" "$top/macros/sr_chain/macro.tcl" >"$f/macro.tcl"
    sed "s/voltdom__sr_chain\b/voltdom__sr_chain_$1/g" "$top/macros/sr_chain/voltdom__sr_chain.spice" >"$f/voltdom__sr_chain_$1.spice"
    grep -q "voltdom__sr_chain_$1" "$f/macro.tcl" || echo "FAIL damage-macro copy $1: cellname not renamed" >>"$res.tmp"
}
line() { awk -v w="$2" '$1==w' "$BUILD/results/macro-$1.res" | head -1; }
copy swap
sed -i 's/^puts "sr_chain: routed/set nets [lmap n $nets {string map {{s3 A} {s3 @} {s3 B} {s3 A}} $n}]; set nets [lmap n $nets {string map {{s3 @} {s3 B}} $n}]\n&/' "$D/sr_swap/macro.tcl"
copy drc
sed -i 's/^tile::powerports$/&\ntile::shape CLK metal2 2.2 3.0 2.3 3.1/' "$D/sr_drc/macro.tcl"
# one after the other: this test is one make job, so it runs one tool at a time (make's -j decides the rest)
for c in swap drc; do MACROS_DIR=$D "$top/tests/macro_check.sh" sr_$c >"$D/$c.log" 2>&1; done
lvs=$(grep ' lvs ' "$BUILD/results/macro-sr_swap.res"); drc=$(grep ' drc_magic ' "$BUILD/results/macro-sr_swap.res")
case "$drc" in PASS*) ;; *) lvs="(copy did not build clean: $drc)";; esac
case "$lvs" in FAIL*lvs*) echo "PASS damage-macro-swap stage 3 A/B swapped: $lvs" ;; *) echo "FAIL damage-macro-swap LVS did not reject the swap: $lvs" ;; esac >>"$res.tmp"
for k in drc_magic drc_klayout; do
    l=$(grep " $k " "$BUILD/results/macro-sr_drc.res")
    case "$l" in FAIL*) echo "PASS damage-macro-$k stray 0.1 um met2 square: $l" ;; *) echo "FAIL damage-macro-$k the stray square was not caught: $l" ;; esac >>"$res.tmp"
done
rm -f "$BUILD/results/macro-sr_swap.res" "$BUILD/results/macro-sr_drc.res"
mv "$res.tmp" "$res"; cat "$res"
