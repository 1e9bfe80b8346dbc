// voltdom__srdxor2_1: one SR-Domino rail of a dual-rail XOR2; with dual-rail inputs (A_N = !A, B_N = !B) Y = A^B, with A and A_N swapped it is the XNOR rail. Precharge while CLK=0 (Y = 0); evaluate while CLK=1:
// Y rises once when ((A_N & B) | (A & B_N)) becomes true and, held by the keeper, stays high until CLK falls.
`default_nettype none
module voltdom__srdxor2_1 (
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
    input  wire CLK,
    output reg  Y,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    // domino: the output can only rise during evaluation, it falls only at precharge
    always @* begin
        if (!CLK)
            Y = 1'b0;
        else if (((A_N & B) | (A & B_N)))
            Y = 1'b1;
    end
endmodule
`default_nettype wire
