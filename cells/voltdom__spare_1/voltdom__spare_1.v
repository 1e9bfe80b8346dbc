// voltdom__spare_1: spare inverter, NAND2 and NOR2 whose inputs are all strapped inside the cell to
// the tie-low node of an internal ESD-safe tie pair, so the outputs are constant: IY = NY = OY = 1.
// The inputs are internal nodes, not ports (no LEF pins); a metal-only ECO that cuts the straps
// turns the cell into voltdom__spare_1_untied, which has the input ports IA NA NB OA OB.
// Power pins are ports for connectivity only; the model is purely logical.
`default_nettype none
module voltdom__spare_1 (
    output wire IY,
    output wire NY,
    output wire OY,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
);
    wire lo = 1'b0;   // internal tie-low node; every input (IA NA NB OA OB) is strapped to it
    assign IY = ~lo;
    assign NY = ~(lo & lo);
    assign OY = ~(lo | lo);
endmodule
`default_nettype wire
