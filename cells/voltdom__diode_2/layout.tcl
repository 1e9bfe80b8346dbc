# voltdom__diode_2: antenna diode, 2 sites; an N+ diffusion to substrate diode (pw2nd) on input pin DIODE (li1).
vd::begin voltdom__diode_2 2
# N+ diffusion in the pwell, as large as the row's ndiff window allows: x 0.135..0.785 (diff/tap.3 half
# spacing to the cell edge), y 0.28..0.79 (ndiff row limits; top 0.34 below the nwell, diff/tap.9).
vd::rect ndiode 0.135 0.28 0.785 0.79
# two diode contacts (licon 0.17, 0.06 enclosure by diffusion toward the sides, 0.17 apart)
foreach x {0.28 0.64} { vd::rect ndic [expr {$x - 0.085}] 0.45 [expr {$x + 0.085}] 0.62 }
# DIODE pin: one li1 strip over both contacts, up the cell to 0.17 (li.3) below the VPWR li1 rail
vd::pin DIODE locali 0.195 0.37 0.725 2.125 input signal
vd::finish "CORE ANTENNACELL"
