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
    # name the cells at each violation's first point (from array.tcl's instance map)
    near=$(sed -n "s/.*<category>'\([^']*\)'.*/\1/p; s/.*<value>[a-z-]*: *(\([-0-9.]*\),\([-0-9.]*\).*/@ \1 \2/p" "$rpt" 2>/dev/null |
        awk -v map="$BUILD/drc/$name.map" 'BEGIN{while((getline l < map)>0){n++; split(l,a," "); y0[n]=a[1];y1[n]=a[2];x0[n]=a[3];x1[n]=a[4];c[n]=a[5]}}
            $1!="@"{cat=$1; next} {s=""; for(i=1;i<=n;i++) if($2>=x0[i]-0.01&&$2<=x1[i]+0.01&&$3>=y0[i]-0.01&&$3<=y1[i]+0.01) s=s" "c[i]; print cat":"s}' | sort | uniq -c | head -6 | tr -s ' \n' ' ')
    info="sky130A_mr.drc feol beol offgrid${near:+; near: $near}"
fi
if [ -z "$n" ]; then echo "FAIL drc_$kind array no report $rpt" >"$res"
elif [ "$n" -eq 0 ]; then echo "PASS drc_$kind array 0 errors ($info)" >"$res"
else echo "FAIL drc_$kind array $n errors in $rpt ($info)" >"$res"; fi
