// voltdom__spare_1: spare inverter, NAND2 and NOR2 whose inputs are all strapped inside the cell to
// the tie-low node of an internal ESD-safe tie pair, so the outputs are constant: IY = NY = OY = 1.
// The inputs are ports (pins for a metal-only ECO that cuts the straps) but must be left unconnected
// while the straps are in place; after the ECO the cell behaves as voltdom__spare_1_untied.
// Power pins are ports for connectivity only; the model is purely logical.
`default_nettype none
module voltdom__spare_1 (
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
    wire lo = 1'b0;   // internal tie-low node; every input is strapped to it
    assign IY = ~lo;
    assign NY = ~(lo & lo);
    assign OY = ~(lo | lo);
endmodule
`default_nettype wire
