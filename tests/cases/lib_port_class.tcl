# expect: port.A -- an unknown port class
vd::begin voltdom__bad_port 3
vd::pin A li 0.4 1.0 0.6 1.2 sideways signal
vd::finish
