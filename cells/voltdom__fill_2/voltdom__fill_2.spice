* voltdom__fill_2: filler cell, 2 sites, no devices (hand-written schematic)
.subckt voltdom__fill_2 VGND VNB VPB VPWR
.ends
