// voltdom__tiehi_1: tie-high cell, output HI is constant logic 1 (driven from VPWR, no gate on a rail).
`default_nettype none
module voltdom__tiehi_1 (
    output wire HI,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign HI = 1'b1;
endmodule
`default_nettype wire
