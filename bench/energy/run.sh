#!/bin/sh
# Energy/delay/fmax bench of the three six-stage chains (XC-Domino, SR-Domino, kit nand4/nor4) on the tiled macros'
# flat extractions with parasitics ($BUILD/macros/voltdom__{xc,sr,kit}_chain.pex.spice); a style whose macro is not
# built yet falls back to the cell-level netlists (build/spice/<cell>.pex.spice, kit spice). See docs/energy.md.
# Full run (make measure): one ngspice session per chain, corner and pattern (models loaded once a session; the
# worst pattern's session also runs the fmax bisection), plus a short session per damaged copy (bite test);
# mk/energy.mk runs each as a make target (`run.sh session CORNER STYLE PATTERN FMAX`) and then `run.sh report`;
# run.sh alone runs them all, at most JOBS at once (default 1).
# Writes $BUILD/energy/{energy.csv,energy.md,energy.res} and, with PLOT=file, an energy-vs-delay PNG.
# Knobs (environment): CORNERS="tt ss"  NCYC=18 (cycles incl. 2 warm-up)  PERIOD=5e-9  TSTEP=100p  FMAX=1
#   SS_PERIOD (2 x PERIOD)  FMAX_PMIN=0.3e-9 FMAX_STEPS=9 (bisection between FMAX_PMIN and PERIOD)  MACROS=0 forces the cell-level chains.
#   ENERGY_OUT=$BUILD/energy (where sessions and tables go),
#   SPICE_SOLVER, SPICE_RELTOL ... (ngspice options, energy_bench.tcl; mk/energy.mk sets the chosen ones).
# QUICK=1 (make test): NCYC=8, random data; tt: the three chains and their damaged copies in ONE session, ss: the
# three chains in a second session (make runs the two as separate targets: `run.sh session tt|ss`, `run.sh assemble`),
#   no fmax; writes the PASS/FAIL lines to $BUILD/energy/quick/energy.res.
top=$(cd "$(dirname "$0")/../.." && pwd)
: "${BUILD:=$top/build}" "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}" "${NCYC:=18}" "${PERIOD:=5e-9}" "${TSTEP:=100p}" "${FMAX:=1}"
: "${CORNERS:=tt ss}" "${FMAX_PMIN:=0.3e-9}" "${FMAX_STEPS:=9}" "${QUICK:=0}"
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
# Full run (make measure): one ngspice session per chain, corner and pattern ($out/s/<corner>/results_<name>.txt,
# name <style>-random, <style>-idle, <style>-worst-fmax<0|1>: the fmax search runs in the worst pattern's session, on
# the toggling word it measures), and the damaged copies at tt (<style>bad-random, 8 cycles). mk/energy.mk runs every
# session as a target of its own, so a changed keeper re-simulates only its own chain, and make's -j spreads one
# chain's patterns over the cores; `run.sh report` then gathers each corner's results into $out/sel and writes the tables.
out=${ENERGY_OUT:-$BUILD/energy}
sess=$out/s
# the session's name (file names): run.sh name STYLE PATTERN FMAX
name() { case $2 in worst) echo "$1-worst-fmax$3" ;; *) echo "$1-$2" ;; esac; }
# one session: run.sh session CORNER STYLE PATTERN FMAX (STYLE xc|sr|kit; xcbad|srbad|kitbad: 8 cycles, random)
session() {
    c=$1 st=$2 pat=$3 fm=$4; [ "$pat" = worst ] || fm=0
    n=$(name "$st" "$pat" "$fm")
    d=$sess/$c; mkdir -p "$d"; rm -f "$d/results_$n.txt" "$d/$n.err"
    set -- $(cond "$c")
    # the periodic words (idle: all zeros, worst: toggling) reach their steady state after the 2 warm-up cycles, so 6
    # measured cycles give their energy per operation (NCYC_PERIODIC, default 8); the random word keeps NCYC
    nc=$NCYC; case $st in *bad) nc=8 ;; esac
    case $pat in idle|worst) [ "$nc" -gt "${NCYC_PERIODIC:-8}" ] && nc=${NCYC_PERIODIC:-8} ;; esac
    tclsh "$top/bench/energy/energy_bench.tcl" "$c" $1 $2 "$d" "$nc" "$(per "$c")" "$st" "$pat" "$n" "$fm" >"$d/bench_$n.log" 2>&1 ||
        { echo "session $c $n failed ($d/ngspice_$n.log)" >"$d/$n.err"; return 1; }
}
# the report over the sessions of CORNERS (FMAX: the worst pattern's session with the fmax search or without)
report() {
    rm -rf "$out/sel"; fail=0
    for c in $CORNERS; do
        mkdir -p "$out/sel/$c"; per "$c" >"$out/sel/$c/period"
        for st in xc sr kit; do
            for n in $(name $st random) $(name $st worst "$FMAX") $(name $st idle) $( [ "$c" = tt ] && name ${st}bad random ); do
                f=$sess/$c/results_$n.txt
                if [ -s "$f" ]; then cat "$f" >>"$out/sel/$c/results_$st.txt"
                else echo "FAIL energy-session-$c-$n no results ($(cat "$sess/$c/$n.err" 2>/dev/null))"; fail=1; fi
            done
        done
    done >"$out/missing.res"
    tclsh "$top/bench/energy/report.tcl" "$out/sel" "$out" "$PERIOD" "$NCYC" "$TSTEP" >/dev/null || fail=1
    cat "$out/sel/energy.res" "$out/missing.res" >"$out/energy.res" 2>/dev/null
    [ -n "$PLOT" ] && { python3 "$top/bench/energy/plot.py" "$out/energy.csv" "$PLOT" random || fail=1; }
    [ $fail = 0 ] && ! grep -q '^FAIL' "$out/energy.res"
}
case $1 in
    name) shift; name "$@"; exit ;;
    session) session "$2" "$3" "$4" "${5:-$FMAX}"; exit ;;
    report) report; exit ;;
esac
# standalone (no make): every session, at most JOBS at once, then the report
mkdir -p "$out"
for c in $CORNERS; do for st in xc sr kit; do for p in worst random idle; do echo "session $c $st $p $FMAX"; done; done; done >"$out/jobs.txt"
for st in xcbad srbad kitbad; do echo "session tt $st random 0"; done >>"$out/jobs.txt"
xargs -P "${JOBS:-1}" -L 1 "$0" <"$out/jobs.txt"
report
