// voltdom__fill_1: filler cell, 1 site; no logic, power pins only.
`default_nettype none
module voltdom__fill_1 (
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
);
endmodule
`default_nettype wire
