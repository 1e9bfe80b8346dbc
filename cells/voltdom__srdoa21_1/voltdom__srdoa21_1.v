// voltdom__srdoa21_1: one SR-Domino rail, OA21. Precharge while CLK=0 (Y = 0); evaluate while CLK=1:
// Y rises once when ((A | B) & C) becomes true and, held by the keeper, stays high until CLK falls.
`default_nettype none
module voltdom__srdoa21_1 (
    input  wire A,
    input  wire B,
    input  wire C,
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
        else if (((A | B) & C))
            Y = 1'b1;
    end
endmodule
`default_nettype wire
