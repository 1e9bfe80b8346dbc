// voltdom__spare_1_untied: spare inverter, NAND2 and NOR2 with free inputs (the tie straps of
// voltdom__spare_1 removed, as after a metal-only ECO). The internal tie-low pair has no port.
// Power pins are ports for connectivity only; the model is purely logical.
`default_nettype none
module voltdom__spare_1_untied (
    input  wire IA,
    output wire IY,
    input  wire NA,
    input  wire NB,
    output wire NY,
    input  wire OA,
    input  wire OB,
    output wire OY,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
);
    assign IY = ~IA;
    assign NY = ~(NA & NB);
    assign OY = ~(OA | OB);
endmodule
`default_nettype wire
