# Power of a voltdom block in OpenROAD, shared by blocks/showcase/flow.tcl and scripts/block_flow.tcl: VPWR/VGND
# (and the body pins VPB/VNB) joined globally, met1 follow-pin rails on the cells' 0.48 um rails, met4 straps
# (1.2 um every 14.72 um) that carry the block's supply pins. Sourced after floorplan and taps.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.2 -pitch 14.72 -offset 5.52 -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen
