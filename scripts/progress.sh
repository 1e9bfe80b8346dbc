#!/bin/sh
# Progress line of one finished unit of a long step: "[k/N] LABEL T s", k counted across the parallel jobs of
# one make run (a counter file per GROUP under $BUILD/progress/$VD_RUN, taken under flock).
# Usage: progress.sh GROUP N START_EPOCH LABEL...     (VD_RUN: set once per top-level make, see Makefile)
g=$1 n=$2 t0=$3; shift 3
d=${BUILD:-build}/progress/${VD_RUN:-$PPID}
mkdir -p "$d"
k=$( { flock 9; k=$(( $(cat "$d/$g" 2>/dev/null || echo 0) + 1 )); echo "$k" >"$d/$g"; echo "$k"; } 9>"$d/$g.lock")
echo "[$k/$n] $* $(( $(date +%s) - t0 )) s"
