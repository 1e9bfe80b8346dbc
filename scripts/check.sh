#!/bin/sh
# Run one gate check on one cell and write PASS/FAIL lines to $BUILD/results/<check>-<cell>.res.
# Usage: check.sh drc_magic|drc_klayout|lvs <cell> [<schematic.spice>]   (env BUILD, PDK_ROOT, PDK)
# Always exits 0 once the result file is written, so `make -k test` runs every check; summary.sh counts.
chk=$1 cell=$2 sch=$3
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"
mkdir -p "$BUILD/results" "$BUILD/drc" "$BUILD/lvs"
res=$BUILD/results/$chk-$cell.res
tmp=$res.tmp
pass() { echo "PASS $chk $cell $*" >"$tmp"; mv "$tmp" "$res"; }
fail() { echo "FAIL $chk $cell $*" >"$tmp"; mv "$tmp" "$res"; }

# Port names of subcircuit $2 in SPICE file $1 (continuation lines joined), sorted one a line.
ports() {
    awk -v c="$2" '/^\+/ && on {sub(/^\+/,""); line=line" "$0; next}
        on {print line; exit} tolower($1)==".subckt" && $2==c {on=1; line=$0}
        END{if(on && line!="") print line}' "$1" | head -1 |
    tr ' ' '\n' | awk 'NR>2 && $0!="" && $0 !~ /=/' | sort
}

case $chk in
drc_magic)
    rpt=$BUILD/drc/$cell.magic.rpt; rm -f "$rpt"
    CELL=$cell BUILD=$BUILD "$top/scripts/magic.sh" "$top/scripts/drc_magic.tcl" >"$BUILD/drc/$cell.magic.log" 2>&1
    n=$(awk '$1=="errors"{print $2}' "$rpt" 2>/dev/null)
    if [ -z "$n" ]; then fail "no report (see build/drc/$cell.magic.log)"
    elif [ "$n" -eq 0 ]; then pass "0 errors, drc(full), tap|cell|tap"
    else fail "$n errors: $(head -3 "$rpt" | tr '\n' ';')"; fi ;;
drc_klayout)
    gds=$BUILD/drc/$cell.tap.gds rpt=$BUILD/drc/$cell.lyrdb; rm -f "$rpt"
    if [ ! -s "$gds" ]; then fail "no $gds"; exit 0; fi
    n=$("$top/scripts/drc_klayout.sh" "$gds" "drc_$cell" "$rpt")
    if [ ! -s "$rpt" ]; then fail "deck did not run (see $rpt.log)"
    elif [ "$n" -eq 0 ]; then pass "0 violations, sky130A_mr.drc feol beol offgrid, tap|cell|tap"
    else fail "$n violations in $rpt: $(sed -n "s/.*<category>'\([^']*\)'.*/\1/p" "$rpt" | sort | uniq -c | head -5 | tr -s ' \n' ' ')"; fi ;;
lvs)
    lay=$BUILD/spice/$cell.lvs.spice out=$BUILD/lvs/$cell.out log=$BUILD/lvs/$cell.log; rm -f "$out"
    if [ ! -s "$lay" ]; then fail "no extracted netlist $lay"; exit 0; fi
    if [ ! -s "$sch" ]; then fail "no hand-written schematic $sch"; exit 0; fi
    # sizes written as {keeper_w} in the schematic take their values from tech/domino.tcl
    filled=$BUILD/lvs/$cell.sch.spice
    if ! tclsh "$top/scripts/schematic.tcl" "$sch" "$filled" 2>"$log"; then fail "schematic: $(cat "$log")"; exit 0; fi
    sch=$filled
    netgen -batch lvs "$lay $cell" "$sch $cell" "$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl" "$out" >"$log" 2>&1
    # netgen exits 0 on a mismatch and says "match uniquely" even when W/L differ: read its report.
    pl=$(ports "$lay" "$cell" | tr '\n' ' ') ps=$(ports "$sch" "$cell" | tr '\n' ' ')
    # a cell without devices (fill): netgen declines ("no elements"); it matches when neither netlist has a device
    ndev=$(cat "$lay" "$sch" | grep -v '^[*.+]' | grep -c '[^[:space:]]')
    if grep -q "has no elements" "$out" 2>/dev/null && [ "$ndev" -eq 0 ] && [ -n "$pl" ] && [ "$pl" = "$ps" ]; then
        pass "no devices in layout or schematic, pins [$pl]"
    elif ! grep -q "Circuits match uniquely" "$out" 2>/dev/null; then fail "netlists differ (see $out)"
    elif grep -qi "property errors" "$out"; then fail "property errors (see $out)"
    elif [ -z "$pl" ] || [ "$pl" != "$ps" ]; then fail "pins differ: layout [$pl] schematic [$ps]"
    else pass "match uniquely, no property errors, pins [$pl]"; fi ;;
*) echo "check.sh: unknown check $chk" >&2; exit 2 ;;
esac
exit 0
