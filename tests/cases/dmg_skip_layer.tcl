# Damage (b): leave out the VD_SKIP_NTH-th rectangle of contact layer VD_SKIP_LAYER that the library paints
# (psc: the tap's only substrate contact, which alone joins VNB to VGND; pc: a gate's only poly contact).
# Everything else is drawn as in the real cell, so only that node loses its one contact.
rename vd::rect vd::rect_orig
set ::vd_skip_count 0
proc vd::rect {layer args} {
    if {$layer eq $::env(VD_SKIP_LAYER) && [incr ::vd_skip_count] == $::env(VD_SKIP_NTH)} return
    rect_orig $layer {*}$args
}
