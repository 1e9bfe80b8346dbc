#!/bin/sh
# Shared by tests/damage_*.sh: build a damaged copy of a real cell under build/damage/<case>/ by sourcing
# its layout with a patch from tests/cases/, run a gate check on it, and record PASS only if rejected.
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"
export PDK_ROOT PDK
# dmg_build <case> <cell> <patch.tcl> [VAR=value ...]: build into $D=build/damage/<case> (with the tap beside)
dmg_build() {
    case=$1 cell=$2 patch=$3; shift 3
    D=$BUILD/damage/$case; rm -rf "$D"; mkdir -p "$D/mag" "$D/results"
    cp "$BUILD/mag/voltdom__tap_1.mag" "$D/mag/"
    env "$@" VD_PATCH="$top/tests/cases/$patch" CELL=$cell BUILD=$D \
        "$top/scripts/magic.sh" "$top/scripts/build_cell.tcl" >"$D/build.log" 2>&1
    # a copy that did not build would be "rejected" for the wrong reason: mark it so expect() fails
    # (the build must also have left both netlists, or a check would reject the copy for a missing file)
    # (a variant is built under its own name, which the build log names)
    drawn=$(sed -n 's/^built //p' "$D/build.log")
    [ -n "$drawn" ] && [ -s "$D/spice/$drawn.lvs.spice" ] && [ -s "$D/spice/$drawn.pex.spice" ] && BUILT=1 || BUILT=0
}
# dmg_check <check> <cell> [schematic]: run the real check on the copy; prints its PASS/FAIL line
dmg_check() { BUILD=$D "$top/scripts/check.sh" "$@"; cat "$D/results/$1-$2.res"; }
# expect PASS|FAIL <name> <what> <check line>...: PASS when the copy built and every check line starts with PASS|FAIL
expect() {
    want=$1 name=$2 what=$3; shift 3
    ok=$BUILT; [ $ok = 1 ] || set -- "damaged copy did not build ($D/build.log)" "$@"
    for l in "$@"; do case $l in "$want "*) ;; *) ok=0 ;; esac; done
    if [ $ok = 1 ]; then echo "PASS damage-$name $what: $(printf '%s | ' "$@")"
    else echo "FAIL damage-$name $what: $(printf '%s | ' "$@")"; fi
}
