* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: good twin (control), taps as 50 Ohm well contacts
.subckt voltdom__tap_1 VPWR VPB VNB VGND
R0 VPWR VPB 50
R1 VGND VNB 50
C0 VPB VNB 0.3f
.ends
