// voltdom__sror4_2: single-rail Domino OR4. Precharge while CLK=0 (output Y = 0); evaluate while CLK=1:
// Y rises once when (A | B | C | D) becomes true and, held by the keeper, stays high until CLK falls.
// Drive 2: every device 2 times the _1 width (the same function and timing rules).
`default_nettype none
module voltdom__sror4_2 (
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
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
        else if (A | B | C | D)
            Y = 1'b1;
    end
endmodule
`default_nettype wire
