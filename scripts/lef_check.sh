#!/bin/sh
# Compare the regenerated library LEF with the committed one; prints one PASS/FAIL line.
# Usage: lef_check.sh regenerated.lef committed.lef
if [ ! -f "$2" ]; then echo "FAIL lef views $2 missing (run make lef-update)"
elif cmp -s "$1" "$2"; then echo "PASS lef views $2 equals the regenerated LEF ($(grep -c '^MACRO ' "$2") macros)"
else echo "FAIL lef views $2 differs from regenerated $1 ($(diff "$1" "$2" | grep -c '^[<>]') lines; run make lef-update and commit)"; fi
