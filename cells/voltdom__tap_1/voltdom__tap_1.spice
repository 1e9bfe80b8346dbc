* voltdom__tap_1: hand-written schematic of the well tap. The tap has no devices: its ptap joins the
* substrate (VNB) to VGND and its ntap joins the nwell (VPB) to VPWR, drawn here as zero-ohm shorts.
.subckt voltdom__tap_1 VGND VNB VPB VPWR
Rvnb VGND VNB 0
Rvpb VPWR VPB 0
.ends
