#!/bin/sh
# Print every FAIL line and the count of PASS/FAIL lines in the given result files; a file that should
# exist but does not counts as one failure. Files after "--" are optional (globs that may match nothing).
# Usage: summary.sh expected.res... -- optional.res...   Exit 1 if anything failed.
p=0 f=0 opt=0
for r in "$@"; do
    [ "$r" = "--" ] && { opt=1; continue; }
    if [ ! -f "$r" ]; then
        [ $opt = 1 ] && continue
        echo "FAIL missing $(basename "$r" .res) (its check did not run; see build/log)"; f=$((f+1)); continue
    fi
    np=$(grep -c '^PASS ' "$r"); nf=$(grep -c '^FAIL ' "$r")
    if [ "$np" -eq 0 ] && [ "$nf" -eq 0 ]; then echo "FAIL empty $(basename "$r")"; nf=1; fi
    grep '^FAIL ' "$r"
    p=$((p+np)) f=$((f+nf))
done
echo "$p passed, $f failed"
[ $f -eq 0 ]
