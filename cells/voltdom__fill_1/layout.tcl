# voltdom__fill_1: filler, 1 site; no devices, only the row template (rails, nwell, body ports) to keep rows continuous.
vd::begin voltdom__fill_1 1
vd::finish "CORE SPACER"
