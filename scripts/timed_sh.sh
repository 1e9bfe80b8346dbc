#!/bin/sh
# make's SHELL during `make test` (the Makefile sets it when VD_TIMES names a log, as scripts/ci_times.sh does):
# runs one recipe line (make passes the target, then -c and the line) and appends "target cpu_s wall_s" to the log,
# so the stage table can give each stage's CPU time although every stage runs in one make -j.
# A make started inside the recipe (a sub-make) runs plain: its CPU is counted in this recipe's line.
# ($(shell ...) while make reads the Makefile has no target: the line comes first, run it plainly)
[ "$1" = "-c" ] && exec /bin/sh "$@"
t=$1; shift
log=$VD_TIMES; unset VD_TIMES
s=$(date +%s%N)
/bin/sh "$@"; rc=$?
# `times` in this shell (not in $(...), a subshell has no children): line 2 is the children's user and system time
tf=$log.$$; times >"$tf"
awk -v t="$t" -v w=$(( ($(date +%s%N) - s) / 1000000 )) 'NR == 2 { c = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); c += a[1] * 60 + a[2] }
    printf "%s %.2f %.3f\n", t, c, w / 1000 }' "$tf" >>"$log"
rm -f "$tf"
exit $rc
