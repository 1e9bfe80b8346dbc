# voltdom well taps for ORFS (TAPCELL_TCL): a tap at both ends of every row and taps in between, at the
# spacing the library is checked with (tech/rules.tcl vd::row tap_pitch, also used by blocks/showcase/flow.tcl
# and the abutment arrays). tapcell's -distance is half the pitch: it staggers taps between alternate rows.
source $::env(VOLTDOM_HOME)/tech/rules.tcl
set voltdom_tap_pitch [dict get $vd::row tap_pitch]
tapcell \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME) \
  -distance [expr {$voltdom_tap_pitch / 2.0}]
