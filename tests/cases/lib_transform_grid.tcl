# expect: transform.ox -- a mirror axis off the 0.005 um manufacturing grid
vd::begin voltdom__bad_mirror 3
vd::transform 1.3825 -1
vd::nmos 0.69 0.28 0.42
vd::finish
