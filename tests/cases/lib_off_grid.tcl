# expect: x -- a gate centre off the 0.005 um manufacturing grid
vd::begin voltdom__bad_grid 3
vd::nmos 0.6925 0.28 0.42
vd::finish
