// voltdom__clkdly_1: clock-delay buffer, X follows A after the cell's delay (a buffer to logic; the delay is in Liberty).
`default_nettype none
module voltdom__clkdly_1 (
    input  wire A,
    output wire X,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign X = A;
endmodule
`default_nettype wire
