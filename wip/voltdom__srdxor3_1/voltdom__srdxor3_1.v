// voltdom__srdxor3_1 (work in progress, no layout yet): dual-rail SR-Domino XOR3 (sum). Precharge while CLK=0 (Y = Y_N = 0); evaluate while CLK=1:
// Y rises once when (A ^ B ^ C), Y_N rises once when !(A ^ B ^ C); held until CLK falls.
// With dual-rail inputs (X_N = !X, both rails low in precharge): Y = A^B^C, Y_N = !(A^B^C).
`default_nettype none
module voltdom__srdxor3_1 (
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
    input  wire C,
    input  wire C_N,
    input  wire CLK,
    output reg  Y,
    output reg  Y_N,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    // domino: each output can only rise during evaluation, it falls only at precharge
    always @* begin
        if (!CLK) begin
            Y = 1'b0;
            Y_N = 1'b0;
        end else begin
            if (A & B_N & C_N | A_N & B & C_N | A_N & B_N & C | A & B & C) Y = 1'b1;
            if (A & B & C_N | A & B_N & C | A_N & B & C | A_N & B_N & C_N) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire
