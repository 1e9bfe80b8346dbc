#!/bin/sh
# Place, route and check one block: OpenROAD flow, then the routed DEF merged with every cell's layout in
# Magic (GDS, full DRC, flat extraction), the KLayout deck on that GDS, netgen LVS against the routed gate
# netlist, the tap spacing of every row, and the sign-off stream: the routed DEF merged by KLayout with the
# cells' own GDS (scripts/def_merge.py, no Magic parent cell) through the kit deck.
# Writes PASS/FAIL lines to $BUILD/results/<prefix>-<check>.res (routed, taps, cells, drc_magic, drc_klayout,
# lvs, drc_merge); results in $BUILD/block/<name>/.
# Usage: scripts/block_run.sh <name>   (env BUILD; cells built in $BUILD/mag, $BUILD/gds, $BUILD/lef/voltdom.lef)
#   blocks/<name>/flow.tcl when it exists (the showcase: prefix "block", top voltdom_<name>, every library cell
#   must be in it); otherwise scripts/block_flow.tcl with env NETLIST, TOP, UTIL (prefix "route-<name>").
name=$1
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"; : "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"; export BUILD PDK_ROOT PDK
out=$BUILD/block/$name R=$BUILD/results
if [ -f "$top/blocks/$name/flow.tcl" ]; then flow=$top/blocks/$name/flow.tcl pfx=block d=voltdom_$name allcells=1
else flow=$top/scripts/block_flow.tcl pfx=route-$name d=$TOP allcells=0; fi
mkdir -p "$out" "$R"
res() { echo "$2 $pfx-$1 $3" >"$R/$pfx-$1.res.tmp"; mv "$R/$pfx-$1.res.tmp" "$R/$pfx-$1.res"; }
checks="routed taps drc_magic drc_klayout lvs drc_merge"; [ $allcells = 1 ] && checks="$checks cells"
for k in $checks; do rm -f "$R/$pfx-$k.res"; done
pitch=$(printf 'source %s/tech/rules.tcl\nputs [dict get $vd::row tap_pitch]\n' "$top" | tclsh)
rm -f "$out/$d.def" "$out/route_drc.rpt"
t0=$(date +%s)
TLEF=$top/views/voltdom.tlef LEF=$BUILD/lef/voltdom.lef OUT=$out TAP_PITCH=$pitch \
    openroad -threads 2 -exit -no_init "$flow" >"$out/flow.log" 2>&1
t1=$(date +%s)
if [ ! -s "$out/$d.def" ] || ! grep -q "^flow done" "$out/flow.log"; then
    res routed FAIL "OpenROAD flow did not finish: $(grep -m1 ERROR "$out/flow.log") (see $out/flow.log)"
    for k in $checks; do [ $k = routed ] || res $k FAIL "no routed block"; done; exit 0
fi
if [ -f "$out/route_drc.rpt" ]; then nv=$(grep -c "violation type" "$out/route_drc.rpt"); else nv=0; fi
ninst=$(grep -c "^ voltdom__" "$out/$d.v")
na=$(grep -c "DRT-0073" "$out/flow.log")
st() { awk -v k="$1" '$1==k{print $2}' "$out/stats.txt"; }
nu=$(st unwired); : "${nu:=?}"
if [ "$nv" -eq 0 ] && [ "$na" -eq 0 ] && [ "$nu" = 0 ]; then
    res routed PASS "$name routed by OpenROAD: 0 detailed-route violations, 0 DRT-0073, $(st multipin_nets) multi-pin nets all wired, $ninst instances, utilization $(st util) %, core $(st core) um, $((t1 - t0)) s (droute $(st droute_s) s)"
else res routed FAIL "$name $nv detailed-route violations ($out/route_drc.rpt), $na DRT-0073, $nu multi-pin nets without wire"; fi
# taps: in every row the gaps between taps (and to the row ends) stay within tap_pitch
tapmsg=$(awk -v p="$pitch" '
    $1=="row" {n++; rx0[n]=$3; rx1[n]=$4; ry[n]=$5} $1=="tap" {tx[++m]=$2; ty[m]=$3}
    END { bad=""; worst=0
      for (r=1; r<=n; r++) { k=0; delete xs
        for (i=1; i<=m; i++) if (ty[i]==ry[r]) xs[++k]=tx[i]
        if (k==0) { bad=bad " row " ry[r] ": no tap"; continue }
        for (i=1; i<=k; i++) for (j=i+1; j<=k; j++) if (xs[j]<xs[i]) { t=xs[i]; xs[i]=xs[j]; xs[j]=t }
        g=xs[1]-rx0[r]; if (g>worst) worst=g
        for (i=2; i<=k; i++) { g=xs[i]-xs[i-1]; if (g>worst) worst=g; if (g>p+1e-6) bad=bad sprintf(" row %s: gap %.2f", ry[r], g) }
        g=rx1[r]-xs[k]; if (g>worst) worst=g; if (g>p+1e-6) bad=bad sprintf(" row %s: end gap %.2f", ry[r], g) }
      if (bad!="") print "FAIL" bad; else printf "PASS %d rows, %d taps, largest gap %.2f um <= tap_pitch %.2f\n", n, m, worst, p }' "$out/taps.txt")
res taps "${tapmsg%% *}" "${tapmsg#* }"
# every library cell is in the routed netlist (the showcase)
[ $allcells = 1 ] && {
miss=""
for f in "$top"/cells/*/layout.tcl; do c=$(basename "$(dirname "$f")"); grep -q "^ $c " "$out/$d.v" || miss="$miss $c"; done
if [ -z "$miss" ]; then res cells PASS "every library cell placed at least once ($(ls "$top"/cells | wc -l) cells)"
else res cells FAIL "library cells missing from the block:$miss"; fi
}
# Magic: merge, GDS, full DRC, flat extraction
mkdir -p "$out/magic"; rm -f "$out/magic/$d.magic.rpt" "$out/magic/$d.gds" "$out/magic/$d.lvs.spice"
BUILD=$BUILD TLEF=$top/views/voltdom.tlef DEF=$out/$d.def OUT=$out/magic TOP=$d \
    "$top/scripts/magic.sh" "$top/scripts/block_magic.tcl" >"$out/magic/magic.log" 2>&1
n=$(awk '$1=="errors"{print $2}' "$out/magic/$d.magic.rpt" 2>/dev/null)
if [ -z "$n" ]; then res drc_magic FAIL "no Magic report (see $out/magic/magic.log)"
elif [ "$n" -eq 0 ]; then res drc_magic PASS "$name merged with the cells' layout: 0 errors drc(full)"
else res drc_magic FAIL "$name $n errors: $(grep -v '^errors' "$out/magic/$d.magic.rpt" | head -3 | tr '\n' ';')"; fi
rpt=$out/magic/$d.lyrdb; rm -f "$rpt"
if [ -s "$out/magic/$d.gds" ]; then k=$("$top/scripts/drc_klayout.sh" "$out/magic/$d.gds" "$d" "$rpt"); fi
if [ ! -s "$rpt" ]; then res drc_klayout FAIL "deck did not run"
elif [ "$k" -eq 0 ]; then res drc_klayout PASS "$name 0 violations, sky130A_mr.drc feol beol offgrid"
else res drc_klayout FAIL "$name $k violations: $(sed -n "s/.*<category>'\([^']*\)'.*/\1/p" "$rpt" | sort | uniq -c | head -5 | tr -s ' \n' ' ')"; fi
if [ -s "$out/magic/$d.lvs.spice" ]; then
    l=$("$top/scripts/block_lvs.sh" "$out/magic/$d.lvs.spice" "$out/$d.v" "$d" "$out/lvs")
    case $l in match*) res lvs PASS "$name extraction matches the routed netlist uniquely, ${l#match } devices, no property errors";;
                *) res lvs FAIL "$name $l";; esac
else res lvs FAIL "no extracted netlist"; fi
# sign-off stream: the routed DEF merged by KLayout with each cell's own GDS, through the kit deck
mkdir -p "$out/merge"; mrpt=$out/merge/$d.lyrdb; rm -f "$mrpt" "$out/merge/$d.gds"
gds=$(for c in $(awk '$1=="MACRO"{print $2}' "$BUILD/lef/voltdom.lef"); do printf '%s ' "$BUILD/gds/$c.gds"; done)
klayout -b -r "$top/scripts/def_merge.py" -rd def="$out/$d.def" -rd tlef="$top/views/voltdom.tlef" -rd lef="$BUILD/lef/voltdom.lef" \
    -rd gds="$gds" -rd top="$d" -rd out="$out/merge/$d.gds" >"$out/merge/merge.log" 2>&1
if [ -s "$out/merge/$d.gds" ]; then m=$("$top/scripts/drc_klayout.sh" "$out/merge/$d.gds" "$d" "$mrpt"); fi
if [ ! -s "$out/merge/$d.gds" ]; then res drc_merge FAIL "KLayout merge failed: $(tail -1 "$out/merge/merge.log")"
elif [ ! -s "$mrpt" ]; then res drc_merge FAIL "deck did not run on the KLayout merge"
elif [ "$m" -eq 0 ]; then res drc_merge PASS "$name routed DEF merged by KLayout with the cells' own GDS: 0 violations, sky130A_mr.drc feol beol offgrid"
else res drc_merge FAIL "$name KLayout merge of the routed DEF and the cells' GDS: $m violations: $(sed -n "s/.*<category>'\([^']*\)'.*/\1/p" "$mrpt" | sort | uniq -c | head -5 | tr -s ' \n' ' ')"; fi
for k in $checks; do cat "$R/$pfx-$k.res"; done
