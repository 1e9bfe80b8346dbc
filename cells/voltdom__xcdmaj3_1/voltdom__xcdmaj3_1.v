// voltdom__xcdmaj3_1: Cross-Coupled Domino MAJ3 (dual rail, carry). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y rises when two of A, B, C are 1, Y_N when two of A_N, B_N, C_N are 1; a risen
// output stays 1 until the next precharge. With dual-rail inputs exactly one output rises: Y = MAJ(A,B,C), Y_N = !MAJ.
`default_nettype none
module voltdom__xcdmaj3_1 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire A_N,
    input  wire B_N,
    input  wire C_N,
    input  wire CLK,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    always @* begin
        if (!CLK) begin
            Y = 1'b0;
            Y_N = 1'b0;
        end else begin
            if (A & B | B & C | C & A) Y = 1'b1;
            if (A_N & B_N | B_N & C_N | C_N & A_N) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire
