#!/bin/sh
# make sweep's simulation unit (mk/energy.mk): one ngspice session of one sweep point, the random word (energy per
# operation) then the toggling word with the fmax bisection, on the extracted macro of that point's build.
# Usage: sweep.sh OUTDIR BUILD STYLE CORNER CLOCK DUTY   (env NCYC, FMAX_STEPS, TSTEP, SPICE_*: cheap settings from make)
#   writes OUTDIR/results.txt (energy_bench.tcl's lines) and OUTDIR/point.txt (style build clock duty corner).
top=$(cd "$(dirname "$0")/../.." && pwd)
out=$1 build=$2 style=$3 corner=$4 clock=$5 duty=$6
case $corner in tt) c="1.80 25" per=${PERIOD:-5e-9} ;; ss) c="1.60 100" per=${SS_PERIOD:-1e-8} ;; *) echo "sweep: corner $corner" >&2; exit 2 ;; esac
mkdir -p "$out"; rm -f "$out/results.txt"
echo "$style $build $clock $duty $corner" >"$out/point.txt"
pats=random,worst; fm=1
[ "$style" = reg ] && { pats=random; fm=0; }
BUILD=$build CLOCK=$clock DUTY=$duty tclsh "$top/bench/energy/energy_bench.tcl" $corner $c "$out" "${NCYC:-8}" "$per" "$style" $pats p $fm >"$out/bench.log" 2>&1
cp "$out/results_p.txt" "$out/results.txt" 2>/dev/null
[ -s "$out/results.txt" ]
