#!/bin/sh
# Damage test of the LEF pin check (scripts/lef_pins.py): two copies of the library LEF with pin A of
# voltdom__xcnand4_1 moved (1) 0.60 um right, off its li1 shape, (2) onto pin B's li1 shape; the check must
# fail both copies and pass the real LEF. Prints one PASS/FAIL line.
# Usage: lef_pins_damage.sh lib.lef gdsdir workdir
lef=$1 gds=$2 dir=$3
here=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$dir"
move() {  # move the first RECT of PIN A in voltdom__xcnand4_1 to x1 = $1 (same width)
    awk -v nx="$1" '
        /^MACRO voltdom__xcnand4_1$/ {m=1} /^END voltdom__xcnand4_1$/ {m=0}
        m && /^  PIN A$/ {p=1} p && /^  END A$/ {p=0}
        p && !done && $1=="RECT" {w=$4-$2; printf "        RECT %.3f %s %.3f %s ;\n", nx, $3, nx+w, $5; done=1; next}
        {print}' "$lef"
}
orig=$(awk '/^MACRO voltdom__xcnand4_1$/{m=1} m&&/^  PIN A$/{p=1} p&&$1=="RECT"{print $2; exit}' "$lef")
b=$(awk '/^MACRO voltdom__xcnand4_1$/{m=1} m&&/^  PIN B$/{p=1} p&&$1=="RECT"{print $2; exit}' "$lef")
[ -n "$orig" ] && [ -n "$b" ] || { echo "FAIL lef-pins-damage pin A or B of voltdom__xcnand4_1 not found in $lef"; exit 0; }
move "$(echo "$orig + 0.6" | bc)" >"$dir/off_shape.lef"
move "$b" >"$dir/on_other_pin.lef"
run() { klayout -b -r "$here/scripts/lef_pins.py" -rd lef="$1" -rd gds="$gds" -rd out="$2" -rd name=x >/dev/null 2>&1; head -1 "$2" | cut -d' ' -f1; }
r0=$(run "$lef" "$dir/real.res"); r1=$(run "$dir/off_shape.lef" "$dir/off_shape.res"); r2=$(run "$dir/on_other_pin.lef" "$dir/on_other_pin.res")
if [ "$r0" = PASS ] && [ "$r1" = FAIL ] && [ "$r2" = FAIL ]; then
    echo "PASS lef-pins-damage pin A moved off its shape and onto pin B's shape: both rejected, real LEF passes"
else echo "FAIL lef-pins-damage real=$r0 off_shape=$r1 on_other_pin=$r2 (want PASS FAIL FAIL; see $dir)"; fi
