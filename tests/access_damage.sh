#!/bin/sh
# Damage test of the pin-access check (scripts/pin_access_drt.tcl): a copy of a cell's LEF with a met1
# obstruction drawn over one output pin (its li1 RECTs, 0.1 um larger all round, added to the OBS) must fail,
# while the real LEF passes. Prints one PASS/FAIL line.
# Usage: tests/access_damage.sh <build> <cell> <output pin>   (needs <build>/lef/<cell>.lef)
b=$1 cell=$2 pin=$3
top=$(cd "$(dirname "$0")/.." && pwd)
d=$b/damage/access; mkdir -p "$d"
# the pin's li1 RECTs, grown by 0.1, as met1 OBS (inserted after the OBS line)
awk -v pin="$pin" '
    $1=="PIN" && $2==pin {inp=1} inp && $1=="END" && $2==pin {inp=0}
    inp && $1=="LAYER" {lay=$2} inp && lay=="li1" && $1=="RECT" {r[++n]=sprintf("        RECT %.3f %.3f %.3f %.3f ;", $2-0.1, $3-0.1, $4+0.1, $5+0.1)}
    {line[++m]=$0}
    END { if (!n) exit 1
          for (i=1; i<=m; i++) { print line[i]; if (line[i] ~ /^  OBS/) { print "      LAYER met1 ;"; for (k=1; k<=n; k++) print r[k] } } }' \
    "$b/lef/$cell.lef" >"$d/$cell.lef" || { echo "FAIL access-damage no li1 RECT of $cell/$pin"; exit 0; }
grep -q "^  OBS" "$d/$cell.lef" || { echo "FAIL access-damage $cell LEF has no OBS section"; exit 0; }
run() { TLEF=$top/views/voltdom.tlef LEF=$1 CELL=$cell OUT=$2 openroad -exit -no_init "$top/scripts/pin_access_drt.tcl" >"$2.log" 2>&1; cat "$2" 2>/dev/null; }
dmg=$(run "$d/$cell.lef" "$d/damaged.res"); real=$(run "$b/lef/$cell.lef" "$d/real.res")
case "$dmg $real" in
    FAIL*PASS*) echo "PASS access-damage $cell with met1 OBS over $pin fails (${dmg#FAIL access $cell }), the real LEF passes";;
    *) echo "FAIL access-damage damaged: '$dmg' real: '$real'";;
esac
