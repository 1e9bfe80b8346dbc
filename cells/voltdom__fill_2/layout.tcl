# voltdom__fill_2: filler, 2 sites; no devices, only the row template (rails, nwell, body ports) to keep rows continuous.
vd::begin voltdom__fill_2 2
vd::finish "CORE SPACER"
