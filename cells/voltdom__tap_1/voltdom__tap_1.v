// voltdom__tap_1: well tap; joins VPWR to the nwell (VPB) and VGND to the substrate (VNB). No logic.
`default_nettype none
module voltdom__tap_1 (VPWR, VGND, VPB, VNB);
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
endmodule
`default_nettype wire
