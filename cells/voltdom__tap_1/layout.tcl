# voltdom__tap_1: well tap, one site; ties the nwell to VPWR and the substrate to VGND (LU.2/LU.3).
vd::begin voltdom__tap_1 1
set x 0.23
set y [vd::tmpl tap_y]
set ytop [expr {[vd::tmpl height] - $y}]
vd::tap p $x $y [vd::tmpl tap_h]
vd::li $x 0 $x $y
vd::tap n $x $ytop [vd::tmpl tap_h]
vd::li $x $ytop $x [vd::tmpl height]
vd::finish "CORE WELLTAP"
