#!/bin/sh
# Turn the abutment array's Magic report, or a KLayout deck run on its GDS, into a result file.
# Usage: array_res.sh magic|klayout [name]  (env BUILD) -> $BUILD/results/drc_<kind>-array.res
kind=$1 name=${2:-voltdom_array}
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"
mkdir -p "$BUILD/results"
res=$BUILD/results/drc_$kind-array.res
if [ "$kind" = magic ]; then
    rpt=$BUILD/drc/$name.magic.rpt
    n=$(awk '$1=="errors"{print $2}' "$rpt" 2>/dev/null)
    info=$(awk '$1=="instances"{print $2" instances, row "$4" um, "$6" ordered pairs"}' "$rpt" 2>/dev/null)
else
    rpt=$BUILD/drc/$name.lyrdb; rm -f "$rpt"
    n=$("$top/scripts/drc_klayout.sh" "$BUILD/gds/$name.gds" "$name" "$rpt")
    [ -s "$rpt" ] || n=""
    info="sky130A_mr.drc feol beol offgrid"
fi
if [ -z "$n" ]; then echo "FAIL drc_$kind array no report $rpt" >"$res"
elif [ "$n" -eq 0 ]; then echo "PASS drc_$kind array 0 errors ($info)" >"$res"
else echo "FAIL drc_$kind array $n errors in $rpt ($info)" >"$res"; fi
