* voltdom__srand4_4: single-rail Domino AND4, drive 4 (footed: hand-written schematic for the FOOTED=1 build; sizes are placeholders filled from tech/domino.tcl for LVS)
* every width is the _1 size times 4 ({pd_w*4}); the layout draws each device as 4 parallel fingers, which netgen adds up
* precharge while CLK=0 (X high, Y low), evaluate while CLK=1: X falls when A&B&C&D, Y = !X.
.subckt voltdom__srand4_4 A B C D CLK Y VGND VNB VPB VPWR
* precharge pFET and keeper pFET (gated by the output) on the dynamic node X
XMPRE X CLK VPB VPB sky130_fd_pr__pfet_01v8 w={pre_w*4} l=0.15
XMKEEP X Y VPB VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w*4} l={sr_keeper_l}
* pull-down network: series A B C D from X, then the clocked foot
XMNA X A n1 VNB sky130_fd_pr__nfet_01v8 w={pd_w*4} l=0.15
XMNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w={pd_w*4} l=0.15
XMNC n2 C n3 VNB sky130_fd_pr__nfet_01v8 w={pd_w*4} l=0.15
XMND n3 D n4 VNB sky130_fd_pr__nfet_01v8 w={pd_w*4} l=0.15
XMFOOT n4 CLK VNB VNB sky130_fd_pr__nfet_01v8 w={foot_w*4} l=0.15
* output inverter X -> Y
XMINVP Y X VPB VPB sky130_fd_pr__pfet_01v8 w={inv_p_w*4} l=0.15
XMINVN Y X VNB VNB sky130_fd_pr__nfet_01v8 w={inv_n_w*4} l=0.15
* the cell's own well tap (it is wider than half a tap stretch) joins VNB to VGND and VPB to VPWR: the devices
* tie to the joined nets, which the extraction names VPB and VNB (the rails VPWR, VGND hang on by the 0-ohm shorts)
Rvnb VGND VNB 0
Rvpb VPWR VPB 0
.ends
