#!/bin/sh
# Build one macro (macros/<folder>/macro.tcl) and check it: Magic full DRC, the KLayout deck on its GDS,
# netgen LVS of the flat extraction against the hand-written structural netlist plus the cell schematics
# (size placeholders filled by scripts/schematic.tcl). Writes PASS/FAIL lines to $BUILD/results/macro-<folder>.res.
# Usage: tests/macro_check.sh <folder>   (env BUILD, PDK_ROOT, PDK; cells built in $BUILD/mag, $BUILD/lef;
#        MACROS_DIR: where the folder is, default macros/ — tests/damage_macro.sh points it at damaged copies)
m=$1
top=$(cd "$(dirname "$0")/.." && pwd)
: "${MACROS_DIR:=$top/macros}"; MD=$MACROS_DIR; export MACROS_DIR
: "${BUILD:=$top/build}"; : "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"; export BUILD PDK_ROOT PDK
out=$BUILD/macros res=$BUILD/results/macro-$m.res
mkdir -p "$out" "$BUILD/results"
: >"$res.tmp"
pass() { echo "PASS macro-$m $*" >>"$res.tmp"; }
fail() { echo "FAIL macro-$m $*" >>"$res.tmp"; }
cell=$(sed -n 's/^set cellname \([^ ]*\).*/\1/p' "$MD/$m/macro.tcl")
rm -f "$out/$cell.magic.rpt" "$out/$cell.gds" "$out/$cell.lvs.spice" "$out/$cell.pex.spice" "$out/$m.error"
MACRO=$m "$top/scripts/magic.sh" "$top/scripts/build_macro.tcl" >"$out/$m.build.log" 2>&1
if [ -s "$out/$m.error" ]; then
    fail "build: $(cat "$out/$m.error")"
else
    n=$(awk '$1=="errors"{print $2}' "$out/$cell.magic.rpt" 2>/dev/null)
    size=$(awk '$1=="size_um"{printf "%.2f x %.2f um", $2, $3}' "$out/$cell.magic.rpt" 2>/dev/null)
    if [ -z "$n" ]; then fail "drc_magic no report (see $out/$m.build.log)"
    elif [ "$n" -eq 0 ]; then pass "drc_magic 0 errors drc(full), $size"
    else fail "drc_magic $n errors: $(grep -v '^errors\|^size' "$out/$cell.magic.rpt" | head -3 | tr '\n' ';')"; fi
    rpt=$out/$cell.lyrdb; rm -f "$rpt"
    k=$("$top/scripts/drc_klayout.sh" "$out/$cell.gds" "$cell" "$rpt")
    if [ ! -s "$rpt" ]; then fail "drc_klayout deck did not run (see $rpt.log)"
    elif [ "$k" -eq 0 ]; then pass "drc_klayout 0 violations, sky130A_mr.drc feol beol offgrid"
    else fail "drc_klayout $k violations: $(sed -n "s/.*<category>'\([^']*\)'.*/\1/p" "$rpt" | sort | uniq -c | head -5 | tr -s ' \n' ' ')"; fi
    # schematic: the macro netlist followed by the schematics of the cells it instantiates
    sch=$out/$cell.sch.spice raw=$out/$cell.sch.raw
    # (VD_DRIVE, make DRIVE=2|4: the chain's dynamic cells at that drive, in the netlist and in the cell list)
    drv=${VD_DRIVE:-1}
    dsub="s/\\b\\(voltdom__\\(xcnand4\\|xcnor4\\|srand4\\|sror4\\)\\)_1\\b/\\1_$drv/g"
    sed "$dsub" "$MD/$m/$cell.spice" >"$raw"
    # our cells from cells/, kit cells (reference macros) from the kit's spice under PDK_ROOT
    kitsp=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    for c in $(sed "$dsub" "$MD/$m/cells"); do
        case $c in
        sky130_fd_sc_hd__*) awk -v c="$c" 'tolower($1)==".subckt" && $2==c {on=1} on {print} on && tolower($1)==".ends" {exit}' "$kitsp" >>"$raw" ;;
        *) f=$(ls "$top"/cells/*/"$c.spice" 2>/dev/null | head -1); cat "${f:-$top/cells/$c/$c.spice}" >>"$raw" ;;
        esac
    done
    lay=$out/$cell.lvs.spice lo=$out/$cell.lvs.out
    if ! tclsh "$top/scripts/schematic.tcl" "$raw" "$sch" 2>"$out/$cell.lvs.log"; then fail "lvs schematic: $(cat "$out/$cell.lvs.log")"
    elif [ ! -s "$lay" ]; then fail "lvs no extracted netlist"
    else
        rm -f "$lo"
        netgen -batch lvs "$lay ${cell}_flat" "$sch $cell" "$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl" "$lo" >"$out/$cell.lvs.log" 2>&1
        ndev=$(grep -c '^X' "$lay")
        if ! grep -q "Circuits match uniquely" "$lo" 2>/dev/null; then fail "lvs netlists differ (see $lo)"
        elif grep -qi "property errors" "$lo"; then fail "lvs property errors (see $lo)"
        elif grep -q "Cells have no pins\|pin.*mismatch\|Top level cell failed pin matching" "$lo"; then fail "lvs pins differ (see $lo)"
        else pass "lvs match uniquely, $ndev devices, no property errors"; fi
    fi
fi
mv "$res.tmp" "$res"
cat "$res"
