#!/bin/sh
# Damage test of the Liberty arc check: for each cell in tests/cases/liberty_damage.txt, a copy of LIB with
# that cell's checked delay halved (tests/liberty_halve.py) must fail bench/liberty/verify.py for that cell.
# Usage: liberty_damage.sh BUILD LIB   prints PASS/FAIL damage-liberty-<cell> lines.
top=$(cd "$(dirname "$0")/.." && pwd)
b=$1 lib=$2; w=$b/liberty/damage; mkdir -p "$w"
grep -v '^#' "$top/tests/cases/liberty_damage.txt" | while read -r cell; do
    [ -n "$cell" ] || continue
    copy=$w/$cell.lib
    what=$(python3 "$top/tests/liberty_halve.py" "$cell" "$lib" "$copy") || { echo "FAIL damage-liberty-$cell could not damage $lib"; continue; }
    python3 "$top/bench/liberty/verify.py" "$copy" "$b" "$w/$cell.res" "dmg-$cell" >/dev/null 2>&1
    l=$(grep " liberty-arc-dmg-$cell-$cell " "$w/$cell.res")
    case $l in
        FAIL*) echo "PASS damage-liberty-$cell copy with $what is caught: ${l#FAIL }" ;;
        *) echo "FAIL damage-liberty-$cell copy with $what passed the arc check: [$l]" ;;
    esac
done
