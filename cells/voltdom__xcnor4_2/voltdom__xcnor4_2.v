// voltdom__xcnor4_2: Cross-Coupled Domino NOR4 (dual rail). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y (NOR4) rises when A_N, B_N, C_N and D_N are all 1,
// Y_N (OR4) rises when any of A..D is 1; an output that has risen stays 1 until the next precharge
// (a dynamic node discharges at most once per evaluation). With valid dual-rail inputs exactly one output rises;
// with no input word yet (all inputs 0) both stay 0, as the dynamic nodes float on their keepers.
`default_nettype none
module voltdom__xcnor4_2 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
    input  wire A_N,
    input  wire B_N,
    input  wire C_N,
    input  wire D_N,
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
            if (A_N & B_N & C_N & D_N) Y = 1'b1;
            if (A | B | C | D) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire
