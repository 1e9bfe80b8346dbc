// voltdom__dfn_1: static negative-edge-triggered D flip-flop with both output rails.
`default_nettype none
module voltdom__dfn_1 (
    input  wire CLK,
    input  wire D,
    output wire Q,
    output wire Q_N,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    reg q;
    always @(negedge CLK) q <= D;
    assign Q   = q;
    assign Q_N = ~q;
endmodule
`default_nettype wire
