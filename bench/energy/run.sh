#!/bin/sh
# Energy/delay/fmax bench of the three six-stage chains (XC-Domino, SR-Domino, kit nand4/nor4) on the tiled macros'
# flat extractions with parasitics ($BUILD/macros/voltdom__{xc,sr,kit}_chain.pex.spice); a style whose macro is not
# built yet falls back to the cell-level netlists (build/spice/<cell>.pex.spice, kit spice). See docs/energy.md.
# Full run (make measure): per corner one ngspice session for energy and delay (models loaded once; all three chains,
# same clock and data: random, worst, idle) and one for the fmax bisection (the three worst-pattern chains), plus one
# short session of damaged copies (bite test); at most JOBS ngspice at once (make measure: make's -j; default 1).
# Writes $BUILD/energy/{energy.csv,energy.md,energy.res} and, with PLOT=file, an energy-vs-delay PNG.
# Knobs (environment): CORNERS="tt ss"  NCYC=18 (cycles incl. 2 warm-up)  PERIOD=5e-9  TSTEP=25p  FMAX=1
#   SS_PERIOD (2 x PERIOD)  FMAX_PMIN=0.3e-9 FMAX_STEPS=7 (bisection between FMAX_PMIN and PERIOD)  MACROS=0 forces the cell-level chains.
# QUICK=1 (make test): NCYC=8, random data; tt: the three chains and their damaged copies in ONE session, ss: the
# three chains in a second session (make runs the two as separate targets: `run.sh session tt|ss`, `run.sh assemble`),
#   no fmax; writes the PASS/FAIL lines to $BUILD/energy/quick/energy.res.
top=$(cd "$(dirname "$0")/../.." && pwd)
: "${BUILD:=$top/build}" "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}" "${NCYC:=18}" "${PERIOD:=5e-9}" "${TSTEP:=25p}" "${FMAX:=1}"
: "${CORNERS:=tt ss}" "${FMAX_PMIN:=0.3e-9}" "${FMAX_STEPS:=7}" "${QUICK:=0}"
export BUILD PDK_ROOT PDK TSTEP FMAX_PMIN FMAX_STEPS
cond() { case $1 in tt) echo "1.80 25" ;; ss) echo "1.60 100" ;; ff) echo "1.95 -40" ;; *) echo "unknown corner $1" >&2; exit 2 ;; esac; }
# clock period of a corner: PERIOD, at ss SS_PERIOD (default 2 x PERIOD: the domino chains need about twice the
# evaluation time at ss 1.60 V 100 C, and every style is measured at the same clock within a corner)
: "${SS_PERIOD:=$(awk -v p="$PERIOD" 'BEGIN{print 2*p}')}"
per() { if [ "$1" = ss ]; then echo "$SS_PERIOD"; else echo "$PERIOD"; fi; }
b="tclsh $top/bench/energy/energy_bench.tcl"
QUICK_TT=xc,sr,kit,xcbad,srbad,kitbad QUICK_SS=xc,sr,kit
# progress: one line per chain of a finished session (all chains of a session finish together), counted over the run
chain_progress() { # corner results-file total start-epoch
    if [ -s "$2" ]; then
        while read -r tag style pat status edd rest; do
            case $tag in *bad*) status="capture $status (damaged copy: must fail)" ;; *) status="capture $status" ;; esac
            "$top/scripts/progress.sh" energy "$3" "$4" "energy $1 $tag $status, $edd fJ/op; session"
        done <"$2"
    else "$top/scripts/progress.sh" energy "$3" "$4" "energy $1 session failed ($(dirname "$2"))"; fi
}
if [ "$QUICK" = 1 ]; then
    # QUICK=1 run.sh session tt|ss runs one corner's session, QUICK=1 run.sh assemble the report (make runs
    # the two sessions as targets of their own under its -j); QUICK=1 run.sh alone: both in turn, then the report
    [ "$NCYC" = 18 ] && NCYC=8; export LEAKCYC=1
    out=$BUILD/energy/quick
    quick_session() {
        rm -rf "$out/$1" "$out/failed-$1"; mkdir -p "$out/$1"
        set -- "$1" $(cond "$1")
        # tt with the damaged copies and ss (at its own period): every macro must compute the right words at both
        t0=$(date +%s)
        if [ "$1" = tt ]; then $b tt $2 $3 "$out/tt" "$NCYC" "$PERIOD" $QUICK_TT random quick 0
        else $b ss $2 $3 "$out/ss" "$NCYC" "$SS_PERIOD" $QUICK_SS random quick 0; fi >"$out/$1/bench.log" 2>&1 || echo "$1" >"$out/failed-$1"
        chain_progress "$1" "$out/$1/results_quick.txt" $(( $(echo $QUICK_TT,$QUICK_SS | tr ',' ' ' | wc -w) )) "$t0"
    }
    quick_assemble() {
        if cat "$out"/failed-* >/dev/null 2>&1; then
            echo "FAIL energy-quick session failed: $(cat "$out"/failed-* | tr '\n' ' ') ($out/*/ngspice_quick.log)" >"$out/energy.res"; exit 1
        fi
        echo "$SS_PERIOD" >"$out/ss/period"; echo "$PERIOD" >"$out/tt/period"
        tclsh "$top/bench/energy/report.tcl" "$out" "$out" "$PERIOD" "$NCYC" "$TSTEP" >/dev/null || exit 1
        cat "$out/energy.res"
        ! grep -q '^FAIL' "$out/energy.res"; exit
    }
    mkdir -p "$out"
    case $1 in
        session) quick_session "$2"; exit 0 ;;
        assemble) rm -f "$out/energy.res"; quick_assemble ;;
        *) rm -rf "$out"; mkdir -p "$out"; quick_session tt; quick_session ss; quick_assemble ;;
    esac
fi
out=$BUILD/energy
rm -rf "$out"; mkdir -p "$out"
# jobs: per corner the energy session and the fmax session (only the three worst-pattern chains: powered-down
# chains would still cost solver time), plus the damaged copies; at most JOBS ngspice at once
jobs=$out/jobs.txt; : >"$jobs"
for c in $CORNERS; do
    set -- $(cond $c); mkdir -p "$out/$c"
    p=$(per $c)
    echo "$c $1 $2 $out/$c $NCYC $p xc,sr,kit random,worst,idle all 0" >>"$jobs"
    [ "$FMAX" = 1 ] && echo "$c $1 $2 $out/$c 4 $p xc,sr,kit worst fmax 1" >>"$jobs"
    echo "$p" >"$out/$c/period"
done
set -- $(cond tt); mkdir -p "$out/tt"
echo "tt $1 $2 $out/tt 8 $PERIOD xcbad,srbad,kitbad random bad 0" >>"$jobs"
# JOBS: at most that many sessions at once (make measure passes make's -j; 1 without make)
TOTAL=$(awk '{n += split($7, a, ",") * split($8, b, ",")} END {print n}' "$jobs"); export TOTAL TOP="$top"
xargs -P "${JOBS:-1}" -L 1 sh -c 't0=$(date +%s); tclsh "$0" "$@" >"$4/bench_$9.log" 2>&1 || echo "session $* failed" >"$4/$9.err"
    [ -s "$4/results_$9.txt" ] && while read -r tag style pat status edd rest; do
        "$TOP/scripts/progress.sh" energy "$TOTAL" "$t0" "energy $1 $tag capture $status, $edd fJ/op; session $9"; done <"$4/results_$9.txt"' \
    "$top/bench/energy/energy_bench.tcl" <"$jobs"
fail=0
if ls "$out"/*/*.err >/dev/null 2>&1; then cat "$out"/*/*.err; fail=1; fi
tclsh "$top/bench/energy/report.tcl" "$out" "$out" "$PERIOD" "$NCYC" "$TSTEP" >/dev/null || fail=1
[ -n "$PLOT" ] && { python3 "$top/bench/energy/plot.py" "$out/energy.csv" "$PLOT" random || fail=1; }
[ $fail = 0 ] && ! grep -q '^FAIL' "$out/energy.res"
