#!/bin/sh
# Write each library cell's OpenROAD pin-access counts (the table scripts/pin_access_drt.tcl leaves in
# $BUILD/access/<cell>.md during `make test`) into cells/<cell>/cell.md, replacing the section
# "## Pin access (OpenROAD)" or appending it. `make access-update` runs it after the access checks.
# Usage: scripts/access_md.sh <build> cell...
b=$1; shift
for c in "$@"; do
    t=$b/access/$c.md md=cells/$c/cell.md
    [ -f "$md" ] || continue
    {
        awk '/^## Pin access \(OpenROAD\)/{skip=1; next} skip&&/^## /{skip=0} !skip' "$md" | sed -e :a -e '/^\n*$/{$d;N;ba' -e '}'
        echo ""
        echo "## Pin access (OpenROAD)"
        if [ -f "$t" ]; then
            echo "Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5"
            echo "(scripts/pin_access_drt.tcl, check access-$c: at least 2 per pin):"
            echo ""
            cat "$t"
        else
            echo "No signal pins (no access check needed)."
        fi
    } >"$md.tmp" && mv "$md.tmp" "$md"
done
