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
# hand-made broken cells (tests/cases/voltdom__case_*.spice) ride in the tt session; each must fail
cases=$(ls "$top"/tests/cases/voltdom__case_*.spice 2>/dev/null)
run func tt 1.80 25  "$out/func-tt"  $cells $cases &
run func ss 1.60 100 "$out/func-ss"  $cells &
run hold ff 1.80 100 "$out/hold-ff"  $cells $damaged &
run hold tt 1.80 25  "$out/hold-tt"  $cells &
regs=$(ls "$BUILD"/spice/voltdom__dfn*.pex.spice 2>/dev/null)
regrun() { tclsh "$top/bench/domino/register_bench.tcl" "$@" >/dev/null 2>&1 || echo "FAIL domino-reg-$1 bench did not run" >>"$res/domino-runner.res"; }
regrun tt 1.80 25 "$out/reg-tt" $regs &
regrun ss 1.60 100 "$out/reg-ss" $regs &
# a register whose Q and Q_N pins are swapped (copy of the real netlist) must fail its function check
for f in $regs; do
    n=$(basename "$f" .pex.spice); mkdir -p "$out/swapq"
    # swap the two output nets inside the subcircuit body; the port list keeps its names
    sed '/^\.subckt/!{s/\bQ_N\b/QSWAP/g;s/\bQ\b/Q_N/g;s/\bQSWAP\b/Q/g}' "$f" >"$out/swapq/$n.pex.spice"
done
[ -n "$regs" ] && regrun tt 1.80 25 "$out/reg-swapq" "$out"/swapq/*.pex.spice &
wait
cat "$out/reg-tt/reg_tt.res" >>"$res/domino-func-tt.res" 2>/dev/null
cat "$out/reg-ss/reg_ss.res" >>"$res/domino-func-ss.res" 2>/dev/null
for d in func-ss hold-tt; do cat "$out/$d/"*.res >>"$res/domino-$d.res" 2>/dev/null; done
grep -hv 'voltdom__case_' "$out/func-tt/"*.res >>"$res/domino-func-tt.res" 2>/dev/null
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
[ -n "$damaged" ] || echo "FAIL damage-keeper no cut-keeper copy (variant *_cutkeeper) was built" >>"$res/domino-damage.res"
# strongkeeper must fail its function, sharing its charge-sharing check
for c in $cases; do
    n=$(basename "$c" .spice); kind=func; case $n in *sharing) kind=share ;; esac
    l=$(grep -h "^[A-Z]* $kind-$n-" "$out/func-tt/"*.res | head -1)
    case $l in FAIL*) echo "PASS damage-bench-$n the $kind check rejects it: ${l#FAIL }" ;;
               *) echo "FAIL damage-bench-$n the $kind check did not reject it: [$l]" ;; esac
done >>"$res/domino-damage.res"
for l in $(grep -h '^[A-Z]* func' "$out/reg-swapq/"*.res 2>/dev/null | tr ' ' '#'); do
    case $l in FAIL*) echo "PASS damage-bench-swapq $(echo "$l" | cut -d'#' -f2) with Q and Q_N swapped is rejected" ;;
               *) echo "FAIL damage-bench-swapq the register bench accepted swapped outputs: $(echo "$l" | tr '#' ' ')" ;; esac
done >>"$res/domino-damage.res"
! grep -qh '^FAIL' "$res"/domino-*.res
