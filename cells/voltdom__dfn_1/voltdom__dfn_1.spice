* voltdom__dfn_1: static negative-edge D flip-flop (transmission-gate master-slave), hand-written schematic.
* CB = !CLK, CP = !CB (local clock buffers). Master (A) transparent while CLK=1, slave (S) while CLK=0,
* so Q takes D at the falling edge of CLK. Both latches have clocked-inverter feedback (static).
.subckt voltdom__dfn_1 CLK D Q Q_N VGND VNB VPB VPWR
* local clocks
XN1 CB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 CP CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CP CB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master: input transmission gate D->A (on while CLK=1)
XN3 D CP A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D CB A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master forward inverter A->B
XN4 B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 B A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback clocked inverter B->A (on while CLK=0)
XN5 A CB MN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 MN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 A CP MP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 MP B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave: transmission gate B->S (on while CLK=0)
XN7 B CB S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 B CP S VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave forward inverter S->SB
XN8 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback clocked inverter SB->S (on while CLK=1)
XN9 S CP SN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 SN SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 S CB SP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP10 SP SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output buffers: Q = !S, Q_N = !Q
XN11 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN12 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
