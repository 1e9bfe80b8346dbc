#!/bin/sh
# Damage tests of the block checks, on copies of the routed block made by scripts/block_run.sh:
#  (1) the DEF with u_nand moved half a site (0.23 um) right, into its neighbour: Magic DRC and the KLayout
#      deck must report errors, on Magic's merge and on the KLayout merge of the DEF with the cells' GDS
#      (there: a rule the real block's KLayout merge does not break); (2) the routed netlist with u_and's A and B inputs swapped: LVS must fail.
# Writes one PASS/FAIL line to $BUILD/results/block-damage.res.  Usage: scripts/block_damage.sh <name>
name=$1
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"; : "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"; export BUILD PDK_ROOT PDK
src=$BUILD/block/$name out=$BUILD/block/$name-damage R=$BUILD/results d=voltdom_$name
res() { echo "$1 block-damage $2" >"$R/block-damage.res"; cat "$R/block-damage.res"; }
rm -rf "$out"; mkdir -p "$out/magic" "$R"
[ -s "$src/$d.def" ] && [ -s "$src/$d.v" ] || { res FAIL "no routed block in $src (run scripts/block_run.sh $name)"; exit 0; }
awk '$2=="u_nand" && $4=="+" && $5=="PLACED" {$7=$7+230} {print}' "$src/$d.def" >"$out/$d.def"
cmp -s "$src/$d.def" "$out/$d.def" && { res FAIL "could not move u_nand in the DEF"; exit 0; }
sed 's/^\( voltdom__srand4_1 u_and (.*\)$/\1/' "$src/$d.v" | awk '
    /voltdom__srand4_1 u_and/ {m=1} m && /\.A\(/ {sub(/\.A\(/, ".TMPB(")} m && /\.B\(/ {sub(/\.B\(/, ".A(")} m {sub(/\.TMPB\(/, ".B(")} m && /\);/ {m=0} {print}' >"$out/$d.v"
cmp -s "$src/$d.v" "$out/$d.v" && { res FAIL "could not swap u_and A/B in the netlist"; exit 0; }
BUILD=$BUILD TLEF=$top/views/voltdom.tlef DEF=$out/$d.def OUT=$out/magic TOP=$d \
    "$top/scripts/magic.sh" "$top/scripts/block_magic.tcl" >"$out/magic/magic.log" 2>&1
nm=$(awk '$1=="errors"{print $2}' "$out/magic/$d.magic.rpt" 2>/dev/null)
nk=$("$top/scripts/drc_klayout.sh" "$out/magic/$d.gds" "$d" "$out/magic/$d.lyrdb")
mkdir -p "$out/merge"
gds=$(for c in $(awk '$1=="MACRO"{print $2}' "$BUILD/lef/voltdom.lef"); do printf '%s ' "$BUILD/gds/$c.gds"; done)
klayout -b -r "$top/scripts/def_merge.py" -rd def="$out/$d.def" -rd tlef="$top/views/voltdom.tlef" -rd lef="$BUILD/lef/voltdom.lef" \
    -rd gds="$gds" -rd top="$d" -rd out="$out/merge/$d.gds" >"$out/merge/merge.log" 2>&1
"$top/scripts/drc_klayout.sh" "$out/merge/$d.gds" "$d" "$out/merge/$d.lyrdb" >/dev/null
cats() { sed -n "s/.*<category>'\([^']*\)'.*/\1/p" "$1" 2>/dev/null | sort -u; }
newcats=$(cats "$out/merge/$d.lyrdb" | grep -vxF "$(cats "$src/merge/$d.lyrdb")" | tr '\n' ' ')
l=$("$top/scripts/block_lvs.sh" "$src/magic/$d.lvs.spice" "$out/$d.v" "$d" "$out/lvs")
if [ "${nm:-0}" -gt 0 ] && [ "${nk:-0}" -gt 0 ] && [ -n "$newcats" ] && [ "${l%% *}" != match ]; then
    res PASS "u_nand moved 0.23 um: Magic $nm errors, KLayout $nk, KLayout merge breaks $newcats; u_and A/B swapped: LVS $l"
else res FAIL "damage not caught: Magic ${nm:-none}, KLayout ${nk:-none}, KLayout merge new rules '${newcats}', LVS '$l' (see $out)"; fi
