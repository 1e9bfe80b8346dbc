# Damage (c): leave out the one li1 wire whose points are VD_SKIP_LI, so the inner node it carries is cut in
# two (in the tie cells: LO from N1's drain to P1's gate contact); the drawn pieces stay as in the real cell.
rename vd::li vd::li_orig
proc vd::li {args} {
    if {[concat {*}$args] eq $::env(VD_SKIP_LI)} return
    li_orig {*}$args
}
