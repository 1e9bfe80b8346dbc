#!/bin/sh
# Place, route and check one block (blocks/<name>/flow.tcl): OpenROAD flow, then the routed DEF merged with
# every cell's layout in Magic (GDS, full DRC, flat extraction), the KLayout deck on that GDS, netgen LVS
# against the routed gate netlist, and the tap spacing of every row. Writes PASS/FAIL lines to
# $BUILD/results/block-<check>.res (routed, taps, cells, drc_magic, drc_klayout, lvs); results in $BUILD/block/<name>/.
# Usage: scripts/block_run.sh <name>   (env BUILD; cells built in $BUILD/mag, $BUILD/gds, $BUILD/lef/voltdom.lef)
name=$1
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"; : "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"; export BUILD PDK_ROOT PDK
out=$BUILD/block/$name R=$BUILD/results d=voltdom_$name
mkdir -p "$out" "$R"
res() { echo "$2 block-$1 $3" >"$R/block-$1.res.tmp"; mv "$R/block-$1.res.tmp" "$R/block-$1.res"; }
for k in routed taps cells drc_magic drc_klayout lvs; do rm -f "$R/block-$k.res"; done
pitch=$(printf 'source %s/tech/rules.tcl\nputs [dict get $vd::row tap_pitch]\n' "$top" | tclsh)
rm -f "$out/$d.def" "$out/route_drc.rpt"
t0=$(date +%s)
TLEF=$top/views/voltdom.tlef LEF=$BUILD/lef/voltdom.lef OUT=$out TAP_PITCH=$pitch \
    openroad -exit -no_init "$top/blocks/$name/flow.tcl" >"$out/flow.log" 2>&1
t1=$(date +%s)
if [ ! -s "$out/$d.def" ] || ! grep -q "^flow done" "$out/flow.log"; then
    res routed FAIL "OpenROAD flow did not finish: $(grep -m1 ERROR "$out/flow.log") (see $out/flow.log)"
    for k in taps cells drc_magic drc_klayout lvs; do res $k FAIL "no routed block"; done; exit 0
fi
if [ -f "$out/route_drc.rpt" ]; then nv=$(grep -c "violation type" "$out/route_drc.rpt"); else nv=0; fi
ninst=$(grep -c "^ voltdom__" "$out/$d.v")
if [ "$nv" -eq 0 ]; then res routed PASS "$name routed by OpenROAD, 0 detailed-route DRC violations, $ninst instances, $((t1 - t0)) s"
else res routed FAIL "$name $nv detailed-route DRC violations ($out/route_drc.rpt)"; fi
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
# every library cell is in the routed netlist
miss=""
for f in "$top"/cells/*/layout.tcl; do c=$(basename "$(dirname "$f")"); grep -q "^ $c " "$out/$d.v" || miss="$miss $c"; done
if [ -z "$miss" ]; then res cells PASS "every library cell placed at least once ($(ls "$top"/cells | wc -l) cells)"
else res cells FAIL "library cells missing from the block:$miss"; fi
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
cat "$R"/block-*.res
