* voltdom__fill_1: filler cell, 1 site, no devices (hand-written schematic)
.subckt voltdom__fill_1 VGND VNB VPB VPWR
.ends
