#!/bin/sh
# Assemble the library LEF: a header with SITE voltdom_site (size from tech/rules.tcl) and the MACRO of
# every cell from Magic's per-cell LEF in $BUILD/lef, in the order given.
# Usage: lef_assemble.sh out.lef cell...   (`make lef-update` copies the result to views/voltdom.lef)
set -e
out=$1; shift
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"
site=$(printf 'source %s/tech/rules.tcl\nputs "[dict get $vd::row site_name] [dict get $vd::row site_width] [dict get $vd::row height]"\n' "$top" | tclsh)
set -- "$@"
{
    echo "# voltdom standard-cell library LEF, assembled by scripts/lef_assemble.sh from Magic's 'lef write'."
    echo "# Do not edit: run 'make lef-update'. Use with views/voltdom.tlef (site voltdom_site, layers, vias)."
    echo "VERSION 5.7 ;"
    echo "BUSBITCHARS \"[]\" ;"
    echo "DIVIDERCHAR \"/\" ;"
    echo "UNITS"
    echo "  DATABASE MICRONS 1000 ;"
    echo "END UNITS"
    echo ""
    echo "$site" | awk '{printf "SITE %s\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE %.3f BY %.3f ;\nEND %s\n\n", $1, $2, $3, $1}'
    for c in "$@"; do
        awk '/^MACRO /{on=1} on{print} /^END /&&on&&$2!="LIBRARY"&&$0 ~ "^END "c"$"{on=0; print ""}' c="$c" "$BUILD/lef/$c.lef"
    done
    echo "END LIBRARY"
} >"$out.tmp"
mv "$out.tmp" "$out"
