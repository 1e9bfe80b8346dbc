// voltdom__fill_2: filler cell, 2 sites; no logic, power pins only.
`default_nettype none
module voltdom__fill_2 (
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
);
endmodule
`default_nettype wire
