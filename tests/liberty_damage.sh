#!/bin/sh
# Damage test of the Liberty arc check: for each line of tests/cases/liberty_damage.txt, a copy of LIB with that
# cell's checked delay halved (tests/liberty_halve.py) must fail bench/liberty/verify.py for that cell. A line
# "CELL" halves the cell's first delay table (the clock arc verify.py checks first); "CELL PIN OUTPUT" halves the
# arc PIN -> OUTPUT (a domino data arc: verify.py's second check of the cell, `<cell>_data`).
# Usage: liberty_damage.sh BUILD LIB   prints PASS/FAIL damage-liberty-<cell>[_data] lines.
top=$(cd "$(dirname "$0")/.." && pwd)
b=$1 lib=$2; w=$b/liberty/damage; mkdir -p "$w"
grep -v '^#' "$top/tests/cases/liberty_damage.txt" | while read -r cell pin out; do
    [ -n "$cell" ] || continue
    inst=$cell${pin:+_data}
    copy=$w/$inst.lib
    what=$(python3 "$top/tests/liberty_halve.py" "$cell" "$lib" "$copy" $pin $out) || { echo "FAIL damage-liberty-$inst could not damage $lib"; continue; }
    python3 "$top/bench/liberty/verify.py" "$copy" "$b" "$w/$inst.res" "dmg-$inst" "$cell" >/dev/null 2>&1
    l=$(grep " liberty-arc-dmg-$inst-$inst " "$w/$inst.res")
    case $l in
        FAIL*) echo "PASS damage-liberty-$inst copy with $what is caught: ${l#FAIL }" ;;
        *) echo "FAIL damage-liberty-$inst copy with $what passed the arc check: [$l]" ;;
    esac
done
