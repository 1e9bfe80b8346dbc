#!/bin/sh
# Damage (c): an inner node cut (tie cell LO wire, N1 drain to P1 gate, left out) and two inputs of an asymmetric
# gate swapped (untied spare NAND2); LVS must reject both.
. "$(dirname "$0")/dmglib.sh"
res=$BUILD/results/damage-inner.res; : >"$res.tmp"
dmg_build inner_tiehi voltdom__tiehi_1 dmg_skip_li.tcl "VD_SKIP_LI=0.28 0.49 0.28 1.40"
expect FAIL inner-tiehi "tiehi with inner node LO cut" "$(dmg_check lvs voltdom__tiehi_1 "$top/cells/voltdom__tiehi_1/voltdom__tiehi_1.spice")" >>"$res.tmp"

# Two inputs of an asymmetric gate swapped: the untied spare's NAND2 inputs NA and NB (series stack order)
f=$top/cells/voltdom__spare_1
if [ -f "$f/voltdom__spare_1_untied.spice" ]; then
    dmg_build swap_spare voltdom__spare_1 dmg_swap_pins.tcl VD_UNTIED=1 VD_SWAP_A=NA VD_SWAP_B=NB
    expect FAIL swap-spare "untied spare with NAND2 inputs NA/NB swapped" "$(dmg_check lvs voltdom__spare_1_untied "$f/voltdom__spare_1_untied.spice")" >>"$res.tmp"
fi
mv "$res.tmp" "$res"
