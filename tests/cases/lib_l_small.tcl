# expect: l -- a gate shorter than 0.15 um
vd::begin voltdom__bad_l 3
vd::pmos 0.69 2.10 0.42 0.14
vd::finish
