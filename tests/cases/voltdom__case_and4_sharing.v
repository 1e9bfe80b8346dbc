// voltdom__case_and4_sharing: model of the hand-made SR-Domino AND4 charge-sharing bench case.
`default_nettype none
module voltdom__case_and4_sharing (A, B, C, D, CLK, Y, VGND, VNB, VPB, VPWR);
    input wire A, B, C, D, CLK;
    output wire Y;
    inout wire VGND, VNB, VPB, VPWR;
    assign Y = CLK & A & B & C & D;
endmodule
`default_nettype wire
