#!/bin/sh
# The showcase block through OpenROAD-flow-scripts on the voltdom platform (platform/voltdom,
# blocks/showcase/config.mk), floorplan to detailed route and the GDS merge (ORFS `make gds`), then checked
# here: the detailed route (0 violations in the last iteration and in 5_route_drc.rpt, no DRT-0073 "no access
# point", every net routed), the kit deck sky130A_mr.drc (feol beol offgrid) and Magic drc(full) on ORFS's
# merged GDS, and netgen LVS of Magic's extraction of that GDS against the routed netlist (ORFS's own `make lvs`
# fails as installed). Damage: the same GDS with u_nand's cell moved 0.23 um must fail the kit deck and Magic, the
# netlist with u_and's A/B swapped must fail LVS, and the route check must reject copies of the route log with
# a DRT-0073 line and with violations left.
# Writes $BUILD/results/orfs-{route,drc_klayout,drc_magic,lvs,damage}.res; work in $BUILD/orfs/.
# Usage: scripts/orfs_run.sh   (env BUILD, PDK_ROOT, PDK, FLOW_HOME; NUM_CORES defaults to nproc)
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"; : "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"; export BUILD PDK_ROOT PDK
: "${NUM_CORES:=$(nproc)}"
R=$BUILD/results W=$BUILD/orfs d=voltdom_showcase
base=$W/results/voltdom/showcase/base logs=$W/logs/voltdom/showcase/base rpts=$W/reports/voltdom/showcase/base
C=$W/check
mkdir -p "$R"
res() { echo "$2 orfs-$1 $3" >"$R/orfs-$1.res.tmp"; mv "$R/orfs-$1.res.tmp" "$R/orfs-$1.res"; }
for k in route drc_klayout drc_magic lvs damage; do rm -f "$R/orfs-$k.res"; done
if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    for k in route drc_klayout drc_magic lvs damage; do res $k FAIL "no OpenROAD-flow-scripts: FLOW_HOME='$FLOW_HOME' has no Makefile"; done; exit 0
fi
# a fresh run each time (ORFS would otherwise reuse stages it thinks are current)
rm -rf "$W"; mkdir -p "$W" "$C"
t0=$(date +%s)
# ORFS is its own make: the calling make's flags (-k, -j, jobserver) are not passed on
(cd "$W" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
    PLATFORM_DIR="$top/platform/voltdom" DESIGN_CONFIG="$top/blocks/showcase/config.mk" \
    WORK_HOME="$W" VOLTDOM_BUILD="$BUILD" NUM_CORES="$NUM_CORES" gds) >"$W/flow.log" 2>&1
t1=$(date +%s)
secs=$((t1 - t0))

# route_check <route log> <drc report>: prints "PASS <text>" or "FAIL <text>" (also used on damaged copies)
route_check() {
    log=$1 rpt=$2
    [ -s "$log" ] || { echo "FAIL no detailed-route log $log"; return; }
    n73=$(grep -c "DRT-0073" "$log")
    last=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$log" | tail -1)
    nr=0; [ -f "$rpt" ] && nr=$(grep -c "violation type" "$rpt")
    if [ "$n73" -gt 0 ]; then echo "FAIL $n73 DRT-0073 no-access-point messages: $(grep -m1 DRT-0073 "$log")"
    elif [ -z "$last" ]; then echo "FAIL the router reported no violation count ($log)"
    elif [ "$last" -ne 0 ] || [ "$nr" -ne 0 ]; then echo "FAIL $last violations after the last iteration, $nr in $rpt"
    elif grep -q "Design has unrouted nets" "$log"; then echo "FAIL unrouted nets"
    else echo "PASS 0 violations after the last iteration, 0 in 5_route_drc.rpt, no DRT-0073"; fi
}

if [ ! -s "$base/6_final.gds" ] || [ ! -s "$base/6_final.odb" ]; then
    err=$(grep -m1 -E "ERROR|Error" "$W/flow.log")
    res route FAIL "ORFS did not finish in $secs s: $err (see $W/flow.log)"
    for k in drc_klayout drc_magic lvs damage; do res $k FAIL "no GDS from ORFS"; done; exit 0
fi
r=$(route_check "$logs/5_2_route.log" "$rpts/5_route_drc.rpt")
ninst=$(grep -c "^ *- .* voltdom__" "$base/6_final.def" 2>/dev/null)
res route "${r%% *}" "${r#* }; $ninst instances; ORFS floorplan to GDS in $secs s with NUM_CORES=$NUM_CORES"

# the kit deck on ORFS's merged GDS
k=$("$top/scripts/drc_klayout.sh" "$base/6_final.gds" "$d" "$C/$d.lyrdb")
if [ ! -s "$C/$d.lyrdb" ]; then res drc_klayout FAIL "deck did not run ($C/$d.lyrdb.log)"
elif [ "$k" -eq 0 ]; then res drc_klayout PASS "ORFS 6_final.gds: 0 items, sky130A_mr.drc feol beol offgrid"
else res drc_klayout FAIL "ORFS 6_final.gds: $k items: $(sed -n "s/.*<category>'\([^']*\)'.*/\1/p" "$C/$d.lyrdb" | sort | uniq -c | head -5 | tr -s ' \n' ' ')"; fi

# Magic: drc(full) and flat extraction of the same GDS
rm -rf "$C/magic"; mkdir -p "$C/magic"
(cd "$C/magic" && GDS=$base/6_final.gds TOP=$d OUT=$C/magic "$top/scripts/magic.sh" "$top/scripts/orfs_gds_magic.tcl" >"$C/magic/magic.log" 2>&1)
n=$(awk '$1=="errors"{print $2}' "$C/magic/$d.magic.rpt" 2>/dev/null)
if [ -z "$n" ]; then res drc_magic FAIL "no Magic report ($C/magic/magic.log)"
elif [ "$n" -eq 0 ]; then res drc_magic PASS "ORFS 6_final.gds read into Magic: 0 errors drc(full)"
else res drc_magic FAIL "ORFS 6_final.gds $n errors: $(grep -v '^errors' "$C/magic/$d.magic.rpt" | head -3 | tr '\n' ';')"; fi

# LVS: the routed netlist with supply pins, written from ORFS's final database
printf 'read_db %s\nwrite_verilog -include_pwr_gnd %s\n' "$base/6_final.odb" "$C/$d.v" >"$C/write_v.tcl"
openroad -exit -no_init "$C/write_v.tcl" >"$C/write_v.log" 2>&1
if [ -s "$C/magic/$d.lvs.spice" ] && [ -s "$C/$d.v" ]; then
    l=$("$top/scripts/block_lvs.sh" "$C/magic/$d.lvs.spice" "$C/$d.v" "$d" "$C/lvs")
    case $l in match*) res lvs PASS "Magic extraction of ORFS 6_final.gds matches the routed netlist uniquely, ${l#match } devices, no property errors";;
                *) res lvs FAIL "$l";; esac
else res lvs FAIL "no extracted netlist or no routed netlist ($C)"; fi

# damage: each copy must be rejected by the check that guards it
D=$C/damage; rm -rf "$D"; mkdir -p "$D"
why=""
klayout -b -r "$top/scripts/orfs_shift.py" -rd inp="$base/6_final.gds" -rd out="$D/$d.gds" -rd top=$d \
    -rd cell=voltdom__xcnand4_1 -rd dx=0.23 >"$D/shift.log" 2>&1 || why="$why; could not move xcnand4_1 ($D/shift.log)"
kd=$("$top/scripts/drc_klayout.sh" "$D/$d.gds" "$d" "$D/$d.lyrdb")
[ "${kd:-0}" -gt 0 ] || why="$why; xcnand4_1 moved 0.23 um: kit deck found ${kd:-nothing}"
mkdir -p "$D/magic"
(cd "$D/magic" && GDS=$D/$d.gds TOP=$d OUT=$D/magic "$top/scripts/magic.sh" "$top/scripts/orfs_gds_magic.tcl" >"$D/magic/magic.log" 2>&1)
md=$(awk '$1=="errors"{print $2}' "$D/magic/$d.magic.rpt" 2>/dev/null)
[ "${md:-0}" -gt 0 ] || why="$why; xcnand4_1 moved 0.23 um: Magic found ${md:-nothing}"
awk '/voltdom__srand4_1 u_and/ {m=1} m && /\.A\(/ {sub(/\.A\(/, ".TMPB(")} m && /\.B\(/ {sub(/\.B\(/, ".A(")} m {sub(/\.TMPB\(/, ".B(")} m && /\);/ {m=0} {print}' "$C/$d.v" >"$D/$d.v"
if cmp -s "$C/$d.v" "$D/$d.v"; then why="$why; could not swap u_and A/B"
else ld=$("$top/scripts/block_lvs.sh" "$C/magic/$d.lvs.spice" "$D/$d.v" "$d" "$D/lvs"); case $ld in match*) why="$why; u_and A/B swapped: LVS still matches";; esac; fi
{ cat "$logs/5_2_route.log"; echo "[WARNING DRT-0073] No access point for u_nand/Y_N."; } >"$D/route73.log"
r73=$(route_check "$D/route73.log" "$rpts/5_route_drc.rpt")
sed 's/Number of violations = 0\./Number of violations = 3./' "$logs/5_2_route.log" >"$D/routev.log"
rv=$(route_check "$D/routev.log" "$rpts/5_route_drc.rpt")
[ "${r73%% *}" = FAIL ] || why="$why; route log with DRT-0073 passed"
[ "${rv%% *}" = FAIL ] || why="$why; route log with 3 violations passed"
if [ -z "$why" ]; then res damage PASS "xcnand4_1 moved 0.23 um: kit deck $kd items, Magic $md errors; u_and A/B swapped: LVS $ld; route log with DRT-0073: ${r73#FAIL }; with violations left: ${rv#FAIL }"
else res damage FAIL "damage not caught:${why#;} (see $D)"; fi
cat "$R"/orfs-*.res
