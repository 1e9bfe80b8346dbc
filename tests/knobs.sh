#!/bin/sh
# Bad input to make is refused before anything is built: an unknown knob (a typo), a non-number, a value out
# of its range, FOOTED=2, a missing tool and a missing PDK each stop make with a message naming the cause and
# leave the build folder empty; a good knob is accepted (so the check is not refusing everything).
# Usage: tests/knobs.sh BUILD   -> BUILD/results/knobs.res (one PASS/FAIL line per case)
top=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$top/build}
res=$build/results/knobs.res
work=$build/knobs
rm -rf "$work"; mkdir -p "$work" "$build/results"; : >"$res.tmp"
MAKE_BIN=$(command -v make)
# each case is a make of its own, not a part of the make that runs this test (its flags and knobs stay out)
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# case <name> <expected message (grep -E)> <env ...> -- <make args ...>: make must fail, say it, build nothing
case_bad() {
    name=$1 want=$2; shift 2
    envs=""; while [ "$1" != "--" ]; do envs="$envs $1"; shift; done; shift
    b=$work/$name
    out=$(cd "$top" && env $envs "$MAKE_BIN" --no-print-directory B="$b" "$@" 2>&1); rc=$?
    left=$(find "$b" -type f 2>/dev/null | wc -l)
    if [ $rc -eq 0 ]; then echo "FAIL knobs-$name make $* exited 0"
    elif ! printf '%s\n' "$out" | grep -Eq "$want"; then echo "FAIL knobs-$name message does not say '$want': $(printf '%s' "$out" | tail -1 | cut -c1-200)"
    elif [ "$left" -ne 0 ]; then echo "FAIL knobs-$name $left files were written under $b"
    else echo "PASS knobs-$name refused before building: $(printf '%s' "$out" | grep -E -o "$want[^.]*" | head -1 | cut -c1-120)"; fi >>"$res.tmp"
}
case_bad unknown  'unknown knob XC_KEEPERW'        -- measure CORNERS=tt FMAX=0 XC_KEEPERW=0.5
case_bad nonnum   'PD_W=abc is not a number'       -- cells PD_W=abc
case_bad range    'PD_W=0.1 is out of range 0.42'  -- cells PD_W=0.1
case_bad footed   'FOOTED=2 is out of range 0..1'  -- cells FOOTED=2
case_bad setting  'NCYC=2 is out of range'         -- measure NCYC=2
case_bad corner   "'ff' is not one of"             -- measure CORNERS='tt ff'
case_bad duty     'DUTY=0.9 is out of range 0.3..0.7' -- measure DUTY=0.9
case_bad clock    'CLOCK=fast is not one of: common delayed' -- measure CLOCK=fast
# a drive whose dynamic cells are not (yet) in the library stops make, naming the missing cells
for d in 2 4; do
    if ! ls "$top"/cells/*/voltdom__xcnand4_$d.spice >/dev/null 2>&1; then
        case_bad drive$d "DRIVE=$d: the library has no voltdom__xcnand4_$d" -- measure DRIVE=$d; break
    fi
done
case_bad nopdk    'PDK not found: /nonexistent'    PDK_ROOT=/nonexistent -- cells
# a PATH holding every tool but ngspice (links to the real ones)
bin=$work/bin; mkdir -p "$bin"
for t in magic netgen klayout openroad sta iverilog python3 tclsh sh; do
    p=$(command -v $t) && ln -sf "$p" "$bin/$t"
done
case_bad notool   'missing tools on PATH: ngspice' PATH="$bin" -- cells

# the same sizes in range are accepted (dry run: nothing is built)
b=$work/good
if out=$(cd "$top" && "$MAKE_BIN" -n B="$b" cells XC_KEEPER_W=0.5 FOOTED=0 CORNERS='tt ss' TSTEP=25p 2>&1); then
    echo "PASS knobs-good XC_KEEPER_W=0.5 FOOTED=0 CORNERS='tt ss' TSTEP=25p accepted"
else echo "FAIL knobs-good good knobs refused: $(printf '%s' "$out" | tail -1 | cut -c1-200)"; fi >>"$res.tmp"
# a bad size reached through the environment stops whoever reads tech/domino.tcl, naming the knob
printf 'source %s/tech/domino.tcl\n' "$top" >"$work/read_sizes.tcl"
if out=$(VD_PD_W=abc tclsh "$work/read_sizes.tcl" 2>&1); then
    echo "FAIL knobs-env VD_PD_W=abc was read without error"
elif printf '%s' "$out" | grep -q 'PD_W=abc is not a number'; then echo "PASS knobs-env VD_PD_W=abc stops tech/domino.tcl naming PD_W"
else echo "FAIL knobs-env message does not name PD_W: $(printf '%s' "$out" | head -1)"; fi >>"$res.tmp"
mv "$res.tmp" "$res"
cat "$res"
