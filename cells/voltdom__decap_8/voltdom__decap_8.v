// voltdom__decap_8: decoupling capacitor between VPWR and VGND, 8 sites; no logic, power pins only.
`default_nettype none
module voltdom__decap_8 (
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
);
endmodule
`default_nettype wire
