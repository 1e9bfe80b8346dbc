# voltdom__tap_1: well tap, one site; ties the nwell to VPWR and the substrate to VGND (LU.2/LU.3).
vd::begin voltdom__tap_1 1
set x 0.23
vd::tap p $x 0.40 0.41
vd::li $x 0 $x 0.40
vd::tap n $x 1.98 0.41
vd::li $x 1.98 $x 2.38
vd::finish "CORE WELLTAP"
