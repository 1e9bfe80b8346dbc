#!/bin/sh
# Damage (a): metal1 spacing to the VGND rail cut to 0.10 (< m1.2 0.14) on the tap cell; Magic full DRC and
# the KLayout deck must both reject it, and the same shape at exactly 0.14 must pass both (control).
. "$(dirname "$0")/dmglib.sh"
res=$BUILD/results/damage-spacing.res; : >"$res.tmp"
dmg_build spacing_ok voltdom__tap_1 dmg_m1_space.tcl VD_GAP=0.14
expect PASS spacing-control "m1 at 0.14 from the rail is legal" "$(dmg_check drc_magic voltdom__tap_1)" "$(dmg_check drc_klayout voltdom__tap_1)" >>"$res.tmp"
dmg_build spacing voltdom__tap_1 dmg_m1_space.tcl VD_GAP=0.10
expect FAIL spacing-magic "m1 at 0.10 from the rail" "$(dmg_check drc_magic voltdom__tap_1)" >>"$res.tmp"
expect FAIL spacing-klayout "m1 at 0.10 from the rail" "$(dmg_check drc_klayout voltdom__tap_1)" >>"$res.tmp"
mv "$res.tmp" "$res"
