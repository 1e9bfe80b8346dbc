# expect: width -- a cell width that is not a whole number of sites
vd::begin voltdom__bad_width 2.5
vd::finish
