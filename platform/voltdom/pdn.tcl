# voltdom power grid for ORFS (PDN_TCL): the cells' met1 rails (0.48 wide, centred on the row edges, flipped
# rows share them) followed by met1 stripes, met4 straps tied to them, block supply pins on met4.
# Nets are named as the cells' pins, VPWR and VGND; the well pins VPB/VNB join them (no body bias).
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# met4 straps: 1.2 wide every 14.72 um (32 met2 tracks), first at 5.52 so the first sits inside small cores
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.2} -pitch {14.72} -offset {5.52} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
