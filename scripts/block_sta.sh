#!/bin/sh
# OpenSTA on the routed showcase block ($BUILD/block/showcase/voltdom_showcase.v) with each Liberty view and
# blocks/showcase/showcase.sdc (blocks/showcase/sta.tcl). Per corner one line block-sta-<corner>:
# FAIL on any error or warning while reading/linking, on any unconstrained signal endpoint (the block's
# supply ports VPWR/VGND, inout in the power-aware netlist, are the only names not counted), on negative
# worst setup or hold slack. Then block-sta-damage: the same check with a copy of the SDC at a 0.4 ns
# period (written to $BUILD/block/showcase-sta/) must fail with a negative setup slack.
# Usage: scripts/block_sta.sh LIB...   (env BUILD)   prints PASS/FAIL lines.
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"
net=$BUILD/block/showcase/voltdom_showcase.v w=$BUILD/block/showcase-sta
mkdir -p "$w"
# one run: prints "PASS|FAIL <text>" and leaves the log in $w/<name>.log
run() { # name lib sdc
    log=$w/$1.log
    LIB=$2 NET=$net SDC=$3 sta -no_init -no_splash -exit "$top/blocks/showcase/sta.tcl" >"$log" 2>&1
    err=$(awk '/^@@ check_setup/{exit} tolower($0)~/^(error|warning)/' "$log" | head -1)
    # check_setup: every listed name that is not a supply port, under its warning ("unconstrained endpoints" ...)
    unc=$(awk '/^@@ check_setup/{f=1;next} /^@@/{f=0} f&&/^Warning:/{w=$0; sub(/^Warning: There (are|is) [0-9]+ /,"",w); sub(/\.$/,"",w); next}
               f&&/^  [^ ]/&&$1!="VPWR"&&$1!="VGND"{print w ": " $1}' "$log" | tr '\n' ';' | sed 's/;$//')
    smax=$(sed -n 's/^@@ slack max //p' "$log"); smin=$(sed -n 's/^@@ slack min //p' "$log")
    sp=$(awk '/^@@ setup/{f=1} f&&/^Startpoint:/{sub(/^Startpoint: /,""); print; exit}' "$log")
    ep=$(awk '/^@@ setup/{f=1} f&&/^Endpoint:/{sub(/^Endpoint: /,""); print; exit}' "$log")
    per=$(sed -n 's/^create_clock .*-period \([0-9.]*\).*/\1/p' "$3" | head -1)
    # arcs OpenSTA disabled because their Liberty "when" is false under the block's tie constants
    cond=$(awk '/^@@ disabled/{f=1;next} /^@@/{f=0} f&&/ when: /{print $1 " " $2 "->" $3}' "$log" | sort -u | tr '\n' ',' | sed 's/,$//')
    if [ -n "$err" ]; then echo "FAIL $err ($log)"; return; fi
    if [ -z "$smax" ] || [ -z "$smin" ]; then echo "FAIL no slack reported ($log)"; return; fi
    why=""
    awk -v s="$smax" 'BEGIN{exit !(s<0)}' && why="$why; worst setup slack $smax ns at period $per ns, $sp -> $ep"
    awk -v s="$smin" 'BEGIN{exit !(s<0)}' && why="$why; worst hold slack $smin ns"
    [ -n "$unc" ] && why="$why; check_setup: $unc${cond:+ (arcs disabled by a Liberty when-condition false under tie constants: $cond)}"
    if [ -n "$why" ]; then echo "FAIL ${why#; } (setup slack $smax ns, hold $smin ns; $log)"
    else echo "PASS period $per ns: worst setup slack $smax ns, critical path $sp -> $ep; hold slack $smin ns; every signal endpoint constrained"; fi
}
if [ ! -s "$net" ]; then
    for lib in "$@"; do echo "FAIL block-sta-$(basename "$lib" .lib | sed 's/^voltdom__//') no routed netlist $net"; done
    echo "FAIL block-sta-damage no routed netlist"; exit 0
fi
for lib in "$@"; do
    c=$(basename "$lib" .lib | sed 's/^voltdom__//')
    r=$(run "$c" "$lib" "$top/blocks/showcase/showcase.sdc")
    echo "${r%% *} block-sta-$c ${r#* }"
done
# damage: an impossible period on the first view
sed 's/-period [0-9.]*/-period 0.4/' "$top/blocks/showcase/showcase.sdc" >"$w/damage.sdc"
r=$(run damage "$1" "$w/damage.sdc")
smax=$(sed -n 's/^@@ slack max //p' "$w/damage.log")
if [ "${r%% *}" = FAIL ] && awk -v s="$smax" 'BEGIN{exit !(s<0)}'; then
    echo "PASS block-sta-damage caught: $(basename "$1") with $w/damage.sdc: ${r#* }"
else echo "FAIL block-sta-damage not caught: 0.4 ns period on $(basename "$1") gave: $r"; fi
