// voltdom__decap_4: decoupling capacitor between VPWR and VGND, 4 sites; no logic, power pins only.
`default_nettype none
module voltdom__decap_4 (
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
);
endmodule
`default_nettype wire
