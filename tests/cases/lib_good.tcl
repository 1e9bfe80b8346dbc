# expect: none -- a correct cell, so the harness is seen to accept good input (it writes its .mag)
vd::begin voltdom__good 3
vd::nmos 0.69 0.28 0.42
vd::pin A li 0.4 1.0 0.6 1.2 input signal
vd::finish
