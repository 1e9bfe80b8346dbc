* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: nwell tap contact cut (VPWR not connected to VPB)
.subckt voltdom__tap_1 VPWR VPB VNB VGND
R1 VGND VNB 50
C0 VPB VNB 0.3f
C1 VPWR VGND 0.04f
.ends
