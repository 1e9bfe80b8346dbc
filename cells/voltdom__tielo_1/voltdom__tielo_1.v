// voltdom__tielo_1: tie-low cell, output LO is constant logic 0 (driven from VGND, no gate on a rail).
`default_nettype none
module voltdom__tielo_1 (
    output wire LO,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign LO = 1'b0;
endmodule
`default_nettype wire
