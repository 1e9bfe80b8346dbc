#!/bin/sh
# Run the kit's KLayout deck (sky130A_mr.drc) with FEOL, BEOL and off-grid checks on one GDS.
# Usage: drc_klayout.sh in.gds topcell report.lyrdb ; prints the violation count (number of <item>s).
set -e
gds=$1 top=$2 rpt=$3
klayout -b -r "$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input="$gds" -rd top_cell="$top" -rd report="$rpt" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 >"$rpt.log" 2>&1
grep -c "<item>" "$rpt" || true
