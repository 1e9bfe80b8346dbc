# expect: transform.sx -- a transform that scales instead of mirroring (sx must be 1 or -1)
vd::begin voltdom__bad_transform 3
vd::transform 1.38 2
vd::nmos 0.69 0.28 0.42
vd::finish
