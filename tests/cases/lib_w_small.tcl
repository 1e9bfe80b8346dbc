# expect: w -- a transistor narrower than the kit's 0.42 um minimum width
vd::begin voltdom__bad_w 3
vd::nmos 0.69 0.28 0.40
vd::finish
