#!/bin/sh
# Domino cell benches on the extracted netlists (build/spice/<cell>.pex.spice): function and charge sharing
# at tt 1.80 V 25 C and ss 1.60 V 100 C, keeper hold at ff 1.80 V 100 C (worst leakage, hot) and tt 1.80 V
# 25 C. One ngspice session per corner, all cells in it. Damaged copies (variants named *_cutkeeper) must
# fail the hold test while their real cell passes. Writes $BUILD/results/domino-*.res.
top=$(cd "$(dirname "$0")/../.." && pwd)
: "${BUILD:=$top/build}"
out=$BUILD/bench/domino; res=$BUILD/results
mkdir -p "$out" "$res"
cells=$(ls "$BUILD"/spice/voltdom__xc*.pex.spice "$BUILD"/spice/voltdom__sr*.pex.spice 2>/dev/null | grep -v _cutkeeper)
damaged=$(ls "$BUILD"/spice/*_cutkeeper.pex.spice 2>/dev/null)
if [ -z "$cells" ]; then echo "FAIL domino no dynamic cell netlists in $BUILD/spice" >"$res/domino-runner.res"; exit 1; fi
run() { # mode corner vdd temp netlists...
    mode=$1 corner=$2; shift 2
    tclsh "$top/bench/domino/domino_bench.tcl" "$mode" "$corner" "$@" >/dev/null 2>&1 ||
        echo "FAIL domino-$mode-$corner bench did not run ($out/$mode-$corner)" >>"$res/domino-runner.res"
}
rm -f "$res"/domino-*.res
run func tt 1.80 25  "$out/func-tt"  $cells &
run func ss 1.60 100 "$out/func-ss"  $cells &
run hold ff 1.80 100 "$out/hold-ff"  $cells $damaged &
run hold tt 1.80 25  "$out/hold-tt"  $cells &
wait
for d in func-tt func-ss hold-tt; do cat "$out/$d/"*.res >"$res/domino-$d.res" 2>/dev/null; done
# hold at ff: real cells as they are; a damaged copy counts as one passed test only when it fails and
# its real cell passes
grep -v _cutkeeper "$out/hold-ff/"*.res >"$res/domino-hold-ff.res" 2>/dev/null
for f in $damaged; do
    d=$(basename "$f" .pex.spice); real=${d%_cutkeeper}
    dl=$(grep " hold-$d-" "$out/hold-ff/"*.res); rl=$(grep " hold-$real-" "$out/hold-ff/"*.res)
    if echo "$dl" | grep -q '^FAIL' && [ -n "$rl" ] && ! echo "$rl" | grep -q '^FAIL'; then
        echo "PASS damage-keeper-$real copy with a keeper gate cut fails hold, real cell holds: $(echo "$dl" | grep '^FAIL' | head -1 | cut -d' ' -f3-)"
    else
        echo "FAIL damage-keeper-$real the hold test did not tell the cut-keeper copy from the real cell: [$dl] [$rl]"
    fi
done >"$res/domino-damage.res"
! grep -qh '^FAIL' "$res"/domino-*.res
