#!/bin/sh
# Energy/delay bench of the three six-stage chains (XC-Domino, SR-Domino, kit nand4/nor4) on the extracted
# cell netlists (build/spice/<cell>.pex.spice; run `make` first) and the kit's spice netlists from PDK_ROOT.
# Writes $BUILD/energy/{energy.csv,energy.md,energy.res}. Knobs (environment):
#   CORNER=tt|ss (tt: 1.80 V 25 C, ss: 1.60 V 100 C)  NCYC=34 (cycles incl. 2 warm-up)  PERIOD=4e-9  TSTEP=25p
#   SPLIT=1: one ngspice session per style, run in parallel (about 4x faster here);
#   SPLIT=0: all three styles in one session (the models loaded once, as issue 4 asks; slower).
# The chains with a wrongly tied stage-3 input (xcbad/srbad/kitbad) always run in their own short session;
# each must FAIL its capture check (energy.res: PASS energy-check-bites-*).
top=$(cd "$(dirname "$0")/../.." && pwd)
: "${BUILD:=$top/build}" "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}" "${CORNER:=tt}" "${NCYC:=34}" "${PERIOD:=4e-9}" "${TSTEP:=25p}" "${SPLIT:=1}"
export BUILD PDK_ROOT PDK TSTEP
case $CORNER in tt) VDD=1.80 TEMP=25 ;; ss) VDD=1.60 TEMP=100 ;; ff) VDD=1.95 TEMP=-40 ;; *) echo "unknown corner $CORNER"; exit 2 ;; esac
for c in dfn_1 xcnand4_1 xcnor4_1 srand4_1 sror4_1; do
    [ -f "$BUILD/spice/voltdom__$c.pex.spice" ] || { echo "missing $BUILD/spice/voltdom__$c.pex.spice: run make first"; exit 1; }
done
out=$BUILD/energy/$CORNER
rm -rf "$out"; mkdir -p "$out"
b="tclsh $top/bench/energy/energy_bench.tcl $CORNER $VDD $TEMP $out"
pats=random,worst,idle0,idle1
fail=0
if [ "$SPLIT" = 1 ]; then
    for s in xc sr kit; do $b "$NCYC" "$PERIOD" $s $pats $s || echo "session $s failed" >"$out/$s.err" & done
else
    $b "$NCYC" "$PERIOD" xc,sr,kit $pats all || echo "session all failed" >"$out/all.err" &
fi
$b 8 "$PERIOD" xcbad,srbad,kitbad random bad || echo "session bad failed" >"$out/bad.err" &
wait
if ls "$out"/*.err >/dev/null 2>&1; then cat "$out"/*.err; fail=1; fi
tclsh "$top/bench/energy/report.tcl" "$out" "$CORNER" "$VDD" "$TEMP" "$NCYC" "$PERIOD" "$TSTEP" || fail=1
# the top-level files gather every corner run so far (build/energy/<corner>/)
{ echo "style,corner,pattern,energy_fJ,delay_ps,fmax_MHz,area_um2"; for d in "$BUILD"/energy/*/energy.csv; do tail -n +2 "$d"; done; } >"$BUILD/energy/energy.csv"
cat "$BUILD"/energy/*/energy.md >"$BUILD/energy/energy.md"
cat "$BUILD"/energy/*/energy.res >"$BUILD/energy/energy.res"
[ $fail = 0 ] && ! grep -q '^FAIL' "$out/energy.res"
