#!/bin/sh
# Bad-input tests of the generator library: each case must stop with an error naming the cell and the
# parameter given in its "# expect:" line and write no file; the good case must be saved.
# Usage: run_lib_cases.sh BUILD  -> writes BUILD/results/lib-errors.res
top=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-$top/build}
res=$build/results/lib-errors.res
mkdir -p "$build/results"; : >"$res"
for case in "$top"/tests/cases/lib_*.tcl; do
    name=$(basename "$case" .tcl)
    out=$build/lib_cases/$name; rm -rf "$out"
    expect=$(sed -n 's/^# expect: \([^ ]*\).*/\1/p' "$case")
    cell=$(sed -n 's/^vd::begin \([^ ]*\).*/\1/p' "$case")
    log=$(CASE=$case OUT=$out "$top/scripts/magic.sh" "$top/tests/lib/lib_case.tcl" 2>&1)
    err=$(printf '%s\n' "$log" | grep '^ERROR:' | head -1)
    nfiles=$(ls "$out" 2>/dev/null | wc -l)
    if [ "$expect" = none ]; then
        if [ -z "$err" ] && [ "$nfiles" -gt 0 ]; then echo "PASS lib-$name good cell accepted and saved" >>"$res"
        else echo "FAIL lib-$name good cell refused: $err" >>"$res"; fi
    elif printf '%s' "$err" | grep -q "cell $cell: parameter $expect:" && [ "$nfiles" -eq 0 ]; then
        echo "PASS lib-$name $err" >>"$res"
    else
        echo "FAIL lib-$name expected error on '$expect' and no file; got '$err', $nfiles files" >>"$res"
    fi
done
cat "$res"
