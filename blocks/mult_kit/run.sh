#!/bin/sh
# Build and check one kit-cell reference multiplier (issue 13): hand (mult_kit_hand.v, the Wallace tree written
# in kit cells) or synth (yosys `synth` of mult_kit_rtl.v, dfflibmap + abc on the kit's tt Liberty). Then
# OpenROAD on the kit's rows (flow.tcl), Magic (magic.tcl: GDS from the DEF with the kit's .mag from PDK_ROOT,
# drc(full), flat extraction with parasitics), the kit's KLayout deck on that GDS, netgen LVS of the extraction
# against the routed gate netlist with the kit's spice, and the probe file for the bench (capture D net aliases).
# Writes $BUILD/results/mult_kit-<impl>.res (routed, drc_magic, drc_klayout, lvs lines) and into
# $BUILD/mult_kit/<impl>/: mult_kit_<impl>.{v,def,gds,lvs.spice,pex.spice,magic.rpt}, probes.txt, area.txt
# (cells_um2: the netlist's cells without taps and fillers; box_um2: the routed block), synth.txt (yosys stat).
# Usage: blocks/mult_kit/run.sh hand|synth   (env BUILD, PDK_ROOT, PDK, FLOW_HOME; UTIL, default 40 %)
impl=$1
here=$(cd "$(dirname "$0")" && pwd); top=$(cd "$here/../.." && pwd)
: "${BUILD:=$top/build}"; : "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"; : "${UTIL:=40}"; export BUILD PDK_ROOT PDK
d=mult_kit_$impl out=$BUILD/mult_kit/$impl R=$BUILD/results
res=$R/mult_kit-$impl.res
mkdir -p "$out" "$R"; : >"$res.tmp"
say() { echo "$1 mult_kit-$impl-$2 $3" >>"$res.tmp"; }
finish() { mv "$res.tmp" "$res"; cat "$res"; exit 0; }
kit=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd
plat=$FLOW_HOME/platforms/sky130hd
if [ -z "$FLOW_HOME" ] || [ ! -f "$plat/lef/sky130_fd_sc_hd.tlef" ]; then
    say FAIL routed "no ORFS sky130hd platform: FLOW_HOME='$FLOW_HOME'"; finish
fi
rm -f "$out/$d.def" "$out/$d.pex.spice" "$out/$d.lvs.spice" "$out/$d.magic.rpt" "$out/probes.txt" "$out/area.txt"
case $impl in
hand) cp "$here/mult_kit_hand.v" "$out/$d.in.v" ;;
synth)
    lib=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    # lpflow (multi-supply) and probe cells are kept out, as ORFS's sky130hd DONT_USE_CELLS does
    yosys -q -l "$out/synth.log" -p "read_verilog $here/mult_kit_rtl.v; synth -top $d; dfflibmap -liberty $lib; \
        abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*; opt_clean; \
        tee -o $out/synth.txt stat -liberty $lib; write_verilog -noattr $out/$d.syn.v" >/dev/null 2>&1
    # the capture registers' D bus pd[k] becomes pd<k> (plain names through OpenROAD and Magic)
    sed -e 's/\bpd\[\([0-7]\)\]/pd\1/g' -e 's/^\( *wire\) \[7:0\] pd;/\1 pd0, pd1, pd2, pd3, pd4, pd5, pd6, pd7;/' \
        "$out/$d.syn.v" >"$out/$d.in.v" 2>/dev/null
    if [ ! -s "$out/$d.in.v" ]; then say FAIL routed "yosys did not synthesize ($out/synth.log)"; finish; fi ;;
*) echo "usage: run.sh hand|synth" >&2; exit 2 ;;
esac
t0=$(date +%s)
(cd "$out" && PLATFORM=$plat NETLIST=$out/$d.in.v TOP=$d OUT=$out UTIL=$UTIL \
    openroad -threads 2 -exit -no_init "$here/flow.tcl" >"$out/flow.log" 2>&1)
t1=$(date +%s)
if [ ! -s "$out/$d.def" ] || ! grep -q "^flow done" "$out/flow.log"; then
    say FAIL routed "OpenROAD did not finish: $(grep -m1 ERROR "$out/flow.log") ($out/flow.log)"; finish
fi
nv=0; [ -f "$out/route_drc.rpt" ] && nv=$(grep -c "violation type" "$out/route_drc.rpt")
na=$(grep -c "DRT-0073" "$out/flow.log")
nu=$(awk '$1=="unwired"{print $2}' "$out/stats.txt")
ninst=$(grep -c "^ *sky130_fd_sc_hd__" "$out/$d.in.v")
if [ "$nv" -eq 0 ] && [ "$na" -eq 0 ] && [ "${nu:-x}" = 0 ]; then
    say PASS routed "$ninst cells routed by OpenROAD on the kit's rows: 0 detailed-route violations, 0 DRT-0073, every multi-pin net wired, core $(awk '$1=="core"{print $2}' "$out/stats.txt") um, $((t1 - t0)) s"
else say FAIL routed "$nv detailed-route violations ($out/route_drc.rpt), $na DRT-0073, ${nu:-?} nets without wire"; fi
# Magic: GDS with the kit's cells, drc(full), extraction
rm -rf "$out/magic"; mkdir -p "$out/magic"
(cd "$out/magic" && TLEF=$plat/lef/sky130_fd_sc_hd.tlef DEF=$out/$d.def OUT=$out TOP=$d \
    "$top/scripts/magic.sh" "$here/magic.tcl" >"$out/magic/magic.log" 2>&1)
n=$(awk '$1=="errors"{print $2}' "$out/$d.magic.rpt" 2>/dev/null)
if [ -z "$n" ]; then say FAIL drc_magic "no Magic report ($out/magic/magic.log)"
elif [ "$n" -eq 0 ]; then say PASS drc_magic "GDS written by Magic from the DEF with the kit's cells: 0 errors drc(full)"
else say FAIL drc_magic "$n errors: $(grep -v '^errors\|^size' "$out/$d.magic.rpt" | head -3 | tr '\n' ';')"; fi
rpt=$out/$d.lyrdb; rm -f "$rpt"
[ -s "$out/$d.gds" ] && k=$("$top/scripts/drc_klayout.sh" "$out/$d.gds" "$d" "$rpt")
if [ ! -s "$rpt" ]; then say FAIL drc_klayout "deck did not run"
elif [ "$k" -eq 0 ]; then say PASS drc_klayout "0 violations, sky130A_mr.drc feol beol offgrid"
else say FAIL drc_klayout "$k violations: $(sed -n "s/.*<category>'\([^']*\)'.*/\1/p" "$rpt" | sort | uniq -c | head -5 | tr -s ' \n' ' ')"; fi
if [ -s "$out/$d.lvs.spice" ]; then
    l=$(CELL_SPICE=$kit/spice/sky130_fd_sc_hd.spice "$top/scripts/block_lvs.sh" "$out/$d.lvs.spice" "$out/$d.v" "$d" "$out/lvs")
    case $l in match*) say PASS lvs "extraction matches the routed netlist uniquely, ${l#match } devices, no property errors";;
                *) say FAIL lvs "$l";; esac
else say FAIL lvs "no extracted netlist"; fi
python3 "$top/bench/mult/netnames.py" probes "$out/$d.v" "$out/probes.txt" || say FAIL probes "no capture D nets in $out/$d.v"
# area: the netlist's cells (taps and fillers excluded) from the kit's LEF, and the routed block's box
awk -v lef="$kit/lef/sky130_fd_sc_hd.lef" 'BEGIN { while ((getline l < lef) > 0) { split(l, w, " ");
        if (w[1] == "MACRO") m = w[2]; if (w[1] == "SIZE" && m != "") { a[m] = w[2] * w[4]; m = "" } } }
    $1 ~ /^sky130_fd_sc_hd__/ && $1 !~ /tapvpwrvgnd|__fill_|__decap_/ { s += a[$1]; n++ }
    END { printf "cells %d\ncells_um2 %.2f\n", n, s }' "$out/$d.v" >"$out/area.txt"
awk '$1=="UNITS"{u=$4} $1=="DIEAREA"{printf "box_um2 %.2f\n", ($7-$3)*($8-$4)/u/u}' "$out/$d.def" >>"$out/area.txt"
finish
