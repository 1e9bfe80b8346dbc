// voltdom__xcdand2_1: Cross-Coupled Domino AND2 (dual rail, partial products). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y rises when A and B are 1, Y_N when A_N or B_N is 1; a risen
// output stays 1 until the next precharge. With dual-rail inputs exactly one output rises: Y = A&B, Y_N = !(A&B).
`default_nettype none
module voltdom__xcdand2_1 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire A_N,
    input  wire B_N,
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
            if (A & B) Y = 1'b1;
            if (A_N | B_N) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire
