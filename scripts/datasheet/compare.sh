#!/bin/sh
# Compare committed datasheets (docs/cells) with regenerated ones: for every library cell the .md up to its
# "## Checks" heading (the part made only from committed sources and views; the checks part names the date of
# the results it read) and the .png byte for byte; no datasheet for a name that is not a library cell.
# Usage: compare.sh <check name> <committed dir> <regenerated dir> <cell>...   prints one PASS/FAIL line.
name=$1 ref=$2 new=$3; shift 3
upto() { sed '/^## Checks/q' "$1"; }
bad="" n=0
for c in "$@"; do
    n=$((n + 1))
    if [ ! -f "$ref/$c.md" ]; then bad="$bad; $c.md missing"; continue; fi
    if [ ! -f "$new/$c.md" ]; then bad="$bad; $c.md not regenerated"; continue; fi
    upto "$ref/$c.md" >"$new/$c.ref.head"; upto "$new/$c.md" >"$new/$c.new.head"
    if ! cmp -s "$new/$c.ref.head" "$new/$c.new.head"; then
        bad="$bad; $c.md differs at line $(diff "$new/$c.ref.head" "$new/$c.new.head" | sed -n '1s/^\([0-9]*\).*/\1/p')"
    fi
    if [ ! -f "$ref/$c.png" ]; then bad="$bad; $c.png missing"
    elif ! cmp -s "$ref/$c.png" "$new/png/$c.png"; then bad="$bad; $c.png differs from the rendered one"; fi
done
for f in "$ref"/*.md; do
    [ -f "$f" ] || continue
    b=$(basename "$f" .md); case " $* " in *" $b "*) ;; *) bad="$bad; $b.md is not a library cell";; esac
done
if [ -z "$bad" ]; then echo "PASS $name $n datasheets in $ref equal the regenerated ones (text above '## Checks', PNG bytes)"
else echo "FAIL $name${bad#;} (run make datasheets-update)"; fi
