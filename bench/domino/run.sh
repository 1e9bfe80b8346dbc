#!/bin/sh
# Domino cell benches on the extracted netlists (build/spice/<cell>.pex.spice): function and charge sharing
# at tt 1.80 V 25 C and ss 1.60 V 100 C, keeper hold at ff 1.80 V 100 C (worst leakage, hot) and tt 1.80 V
# 25 C. One ngspice session per corner, all cells in it. Damaged copies (variants named *_cutkeeper) must
# fail the hold test while their real cell passes. Writes $BUILD/results/domino-*.res.
# Usage: run.sh                 every session one after the other, then assemble (no make needed)
#        run.sh sessions        the session names, one a line (make makes each its own target, under its -j)
#        run.sh session NAME    one session; a failure to run leaves $BUILD/bench/domino/NAME.fail
#        run.sh assemble        the .res files from the sessions' results
top=$(cd "$(dirname "$0")/../.." && pwd)
: "${BUILD:=$top/build}"
out=$BUILD/bench/domino; res=$BUILD/results
SESSIONS="func-tt func-ss hold-ff hold-tt reg-tt reg-ss reg-swapq"
cells() { ls "$BUILD"/spice/voltdom__xc*.pex.spice "$BUILD"/spice/voltdom__sr*.pex.spice 2>/dev/null | grep -v _cutkeeper; }
damaged() { ls "$BUILD"/spice/*_cutkeeper.pex.spice 2>/dev/null; }
regs() { ls "$BUILD"/spice/voltdom__dfn*.pex.spice 2>/dev/null; }
# hand-made broken cells (tests/cases/voltdom__case_*.spice) ride in the tt session; each must fail
cases() { ls "$top"/tests/cases/voltdom__case_*.spice 2>/dev/null; }

session() {
    name=$1; mkdir -p "$out"; rm -f "$out/$name.fail"
    fail() { echo "$1" >"$out/$name.fail"; }
    case $name in
        func-tt)   tclsh "$top/bench/domino/domino_bench.tcl" func tt 1.80 25  "$out/func-tt"  $(cells) $(cases) ;;
        func-ss)   tclsh "$top/bench/domino/domino_bench.tcl" func ss 1.60 100 "$out/func-ss"  $(cells) ;;
        hold-ff)   tclsh "$top/bench/domino/domino_bench.tcl" hold ff 1.80 100 "$out/hold-ff"  $(cells) $(damaged) ;;
        hold-tt)   tclsh "$top/bench/domino/domino_bench.tcl" hold tt 1.80 25  "$out/hold-tt"  $(cells) ;;
        reg-tt)    tclsh "$top/bench/domino/register_bench.tcl" tt 1.80 25 "$out/reg-tt" $(regs) ;;
        reg-ss)    tclsh "$top/bench/domino/register_bench.tcl" ss 1.60 100 "$out/reg-ss" $(regs) ;;
        reg-swapq)
            # a register whose Q and Q_N pins are swapped (copy of the real netlist) must fail its function check
            [ -n "$(regs)" ] || return 0
            rm -rf "$out/swapq"; mkdir -p "$out/swapq"
            for f in $(regs); do
                # swap the two output nets inside the subcircuit body; the port list keeps its names
                sed '/^\.subckt/!{s/\bQ_N\b/QSWAP/g;s/\bQ\b/Q_N/g;s/\bQSWAP\b/Q/g}' "$f" >"$out/swapq/$(basename "$f")"
            done
            tclsh "$top/bench/domino/register_bench.tcl" tt 1.80 25 "$out/reg-swapq" "$out"/swapq/*.pex.spice ;;
        *) echo "run.sh: no session $name (sessions: $SESSIONS)" >&2; return 2 ;;
    esac >"$out/$name.log" 2>&1 || {
        case $name in
            reg-*) fail "FAIL domino-$name bench did not run" ;;
            *) m=${name%-*} c=${name#*-}; fail "FAIL domino-$m-$c bench did not run ($out/$name)" ;;
        esac; }
    return 0
}

assemble() {
    mkdir -p "$res"
    rm -f "$res"/domino-*.res
    if [ -z "$(cells)" ]; then echo "FAIL domino no dynamic cell netlists in $BUILD/spice" >"$res/domino-runner.res"; return 1; fi
    cat "$out"/*.fail >>"$res/domino-runner.res" 2>/dev/null
    [ -s "$res/domino-runner.res" ] || rm -f "$res/domino-runner.res"
    cat "$out/reg-tt/reg_tt.res" >>"$res/domino-func-tt.res" 2>/dev/null
    cat "$out/reg-ss/reg_ss.res" >>"$res/domino-func-ss.res" 2>/dev/null
    for d in func-ss hold-tt; do cat "$out/$d/"*.res >>"$res/domino-$d.res" 2>/dev/null; done
    grep -hv 'voltdom__case_' "$out/func-tt/"*.res >>"$res/domino-func-tt.res" 2>/dev/null
    # hold at ff: real cells as they are; a damaged copy counts as one passed test only when it fails and
    # its real cell passes
    damaged=$(damaged)
    grep -v _cutkeeper "$out/hold-ff/"*.res >"$res/domino-hold-ff.res" 2>/dev/null
    for f in $damaged; do
        d=$(basename "$f" .pex.spice); real=${d%_cutkeeper}
        dl=$(grep " hold-$d-" "$out/hold-ff/"*.res); rl=$(grep " hold-$real-" "$out/hold-ff/"*.res)
        if echo "$dl" | grep -q '^FAIL' && [ -n "$rl" ] && ! echo "$rl" | grep -q '^FAIL'; then
            echo "PASS damage-keeper-$real copy with its XS keeper cut fails hold, real cell holds: $(echo "$dl" | grep '^FAIL' | head -1 | cut -d' ' -f3-)"
        else
            echo "FAIL damage-keeper-$real the hold test did not tell the cut-keeper copy from the real cell: [$dl] [$rl]"
        fi
    done >"$res/domino-damage.res"
    [ -n "$damaged" ] || echo "FAIL damage-keeper no cut-keeper copy (variant *_cutkeeper) was built" >>"$res/domino-damage.res"
    # strongkeeper must fail its function, sharing its charge-sharing check
    for c in $(cases); do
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
}

case $1 in
    sessions) echo "$SESSIONS" | tr ' ' '\n' ;;
    session) session "$2" ;;
    assemble) assemble ;;
    "") n=$(echo $SESSIONS | wc -w); k=0
        for s in $SESSIONS; do t=$(date +%s); session "$s"; k=$((k + 1)); echo "[$k/$n] domino $s $(( $(date +%s) - t )) s"; done
        assemble ;;
    *) echo "usage: run.sh [sessions | session NAME | assemble]" >&2; exit 2 ;;
esac
