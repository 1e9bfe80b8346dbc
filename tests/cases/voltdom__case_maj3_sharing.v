// voltdom__case_maj3_sharing: model of the hand-made broken MAJ3 rail (tests/cases): Y rises once when the majority of A B C is 1.
`default_nettype none
module voltdom__case_maj3_sharing (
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
    always @* begin
        if (!CLK)
            Y = 1'b0;
        else if (A & B | B & C | C & A)
            Y = 1'b1;
    end
endmodule
`default_nettype wire
