// voltdom__srdand2_1: dual-rail SR-Domino AND2. Precharge while CLK=0 (Y = Y_N = 0); evaluate while CLK=1:
// Y rises once when (A & B), Y_N rises once when (A_N | B_N); held by their keepers until CLK falls.
// With dual-rail inputs (A_N = !A, B_N = !B, both rails low in precharge) exactly one of Y, Y_N rises.
`default_nettype none
module voltdom__srdand2_1 (
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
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
            if (A & B) Y = 1'b1;
            if (A_N | B_N) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire
