// voltdom__diode_2: antenna diode (N+ diffusion to substrate) on input DIODE, 2 sites; no logic.
`default_nettype none
module voltdom__diode_2 (
    input  wire DIODE,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
endmodule
`default_nettype wire
