#!/bin/sh
# Damage (b): the only contact of a node removed; LVS against the real schematic must reject it.
# tap: its one ptap contact (joins VNB to VGND); tiehi: the poly contact of N1's gate (node HI), if the cell exists.
. "$(dirname "$0")/dmglib.sh"
res=$BUILD/results/damage-contact.res; : >"$res.tmp"
dmg_build contact_tap voltdom__tap_1 dmg_skip_layer.tcl VD_SKIP_LAYER=psc VD_SKIP_NTH=1
expect FAIL contact-tap "tap without its substrate contact" "$(dmg_check lvs voltdom__tap_1 "$top/cells/voltdom__tap_1/voltdom__tap_1.spice")" >>"$res.tmp"
if [ -d "$top/cells/voltdom__tiehi_1" ]; then
    dmg_build contact_tiehi voltdom__tiehi_1 dmg_skip_layer.tcl VD_SKIP_LAYER=pc VD_SKIP_NTH=1
    expect FAIL contact-tiehi "tiehi without N1's poly contact" "$(dmg_check lvs voltdom__tiehi_1 "$top/cells/voltdom__tiehi_1/voltdom__tiehi_1.spice")" >>"$res.tmp"
fi
mv "$res.tmp" "$res"
