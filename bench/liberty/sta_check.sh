#!/bin/sh
# OpenSTA reads each Liberty file; PASS when it loads without any error or warning and every cell of the
# file is in the loaded library. Usage: sta_check.sh WORKDIR LIB...   prints PASS/FAIL liberty-sta-<file>.
w=$1; shift
mkdir -p "$w"
for lib in "$@"; do
    n=$(basename "$lib" .lib); abs=$(cd "$(dirname "$lib")" && pwd)/$(basename "$lib")
    want=$(grep -c '^ *cell *(' "$lib")
    printf 'if {[catch {read_liberty {%s}} e]} { puts "Error: $e" }\nputs "cells [llength [get_lib_cells */*]]"\n' "$abs" >"$w/sta-$n.tcl"
    out=$(sta -no_init -no_splash -exit "$w/sta-$n.tcl" 2>&1); echo "$out" >"$w/sta-$n.log"
    got=$(echo "$out" | sed -n 's/^cells \([0-9]*\)$/\1/p')
    bad=$(echo "$out" | grep -ciE 'error|warning')
    if [ "$bad" = 0 ] && [ -n "$got" ] && [ "$got" = "$want" ]; then
        echo "PASS liberty-sta-$n OpenSTA reads $lib: $got cells, no error or warning"
    else
        echo "FAIL liberty-sta-$n OpenSTA on $lib: $bad error/warning lines, $got of $want cells ($(echo "$out" | grep -iE 'error|warning' | head -1))"
    fi
done
