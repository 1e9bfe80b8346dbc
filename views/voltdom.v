// voltdom standard-cell library: functional Verilog models of every library cell, one file.
// Do not edit: gathered by scripts/block_verilog.sh from cells/<cell>/<cell>.v; run 'make verilog-update'.

// voltdom__clkdly_1: clock-delay buffer, X follows A after the cell's delay (a buffer to logic; the delay is in Liberty).
`default_nettype none
module voltdom__clkdly_1 (
    input  wire A,
    output wire X,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign X = A;
endmodule
`default_nettype wire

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

// voltdom__dfn_1: static negative-edge-triggered D flip-flop with both output rails.
`default_nettype none
module voltdom__dfn_1 (
    input  wire CLK,
    input  wire D,
    output wire Q,
    output wire Q_N,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    reg q;
    always @(negedge CLK) q <= D;
    assign Q   = q;
    assign Q_N = ~q;
endmodule
`default_nettype wire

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

// voltdom__fill_1: filler cell, 1 site; no logic, power pins only.
`default_nettype none
module voltdom__fill_1 (
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
);
endmodule
`default_nettype wire

// voltdom__fill_2: filler cell, 2 sites; no logic, power pins only.
`default_nettype none
module voltdom__fill_2 (
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
);
endmodule
`default_nettype wire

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

// voltdom__srand4_1: single-rail Domino AND4. Precharge while CLK=0 (output Y = 0); evaluate while CLK=1:
// Y rises once when (A & B & C & D) becomes true and, held by the keeper, stays high until CLK falls.
`default_nettype none
module voltdom__srand4_1 (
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
        else if (A & B & C & D)
            Y = 1'b1;
    end
endmodule
`default_nettype wire

// voltdom__srand4_2: single-rail Domino AND4. Precharge while CLK=0 (output Y = 0); evaluate while CLK=1:
// Y rises once when (A & B & C & D) becomes true and, held by the keeper, stays high until CLK falls.
// Drive 2: every device 2 times the _1 width (the same function and timing rules).
`default_nettype none
module voltdom__srand4_2 (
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
        else if (A & B & C & D)
            Y = 1'b1;
    end
endmodule
`default_nettype wire

// voltdom__srand4_4: single-rail Domino AND4. Precharge while CLK=0 (output Y = 0); evaluate while CLK=1:
// Y rises once when (A & B & C & D) becomes true and, held by the keeper, stays high until CLK falls.
// Drive 4: every device 4 times the _1 width (the same function and timing rules).
`default_nettype none
module voltdom__srand4_4 (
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
        else if (A & B & C & D)
            Y = 1'b1;
    end
endmodule
`default_nettype wire

// voltdom__srdand2_1: one SR-Domino rail, AND2. Precharge while CLK=0 (Y = 0); evaluate while CLK=1:
// Y rises once when (A & B) becomes true and, held by the keeper, stays high until CLK falls.
`default_nettype none
module voltdom__srdand2_1 (
    input  wire A,
    input  wire B,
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
        else if ((A & B))
            Y = 1'b1;
    end
endmodule
`default_nettype wire

// voltdom__srdao21_1: one SR-Domino rail, AO21. Precharge while CLK=0 (Y = 0); evaluate while CLK=1:
// Y rises once when ((A & B) | C) becomes true and, held by the keeper, stays high until CLK falls.
`default_nettype none
module voltdom__srdao21_1 (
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
        else if (((A & B) | C))
            Y = 1'b1;
    end
endmodule
`default_nettype wire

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

// voltdom__srdor2_1: one SR-Domino rail, OR2. Precharge while CLK=0 (Y = 0); evaluate while CLK=1:
// Y rises once when (A | B) becomes true and, held by the keeper, stays high until CLK falls.
`default_nettype none
module voltdom__srdor2_1 (
    input  wire A,
    input  wire B,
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
        else if ((A | B))
            Y = 1'b1;
    end
endmodule
`default_nettype wire

// voltdom__srdxor2_1: one SR-Domino rail of a dual-rail XOR2; with dual-rail inputs (A_N = !A, B_N = !B) Y = A^B, with A and A_N swapped it is the XNOR rail. Precharge while CLK=0 (Y = 0); evaluate while CLK=1:
// Y rises once when ((A_N & B) | (A & B_N)) becomes true and, held by the keeper, stays high until CLK falls.
`default_nettype none
module voltdom__srdxor2_1 (
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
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
        else if (((A_N & B) | (A & B_N)))
            Y = 1'b1;
    end
endmodule
`default_nettype wire

// voltdom__sror4_1: single-rail Domino OR4. Precharge while CLK=0 (output Y = 0); evaluate while CLK=1:
// Y rises once when (A | B | C | D) becomes true and, held by the keeper, stays high until CLK falls.
`default_nettype none
module voltdom__sror4_1 (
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

// voltdom__sror4_4: single-rail Domino OR4. Precharge while CLK=0 (output Y = 0); evaluate while CLK=1:
// Y rises once when (A | B | C | D) becomes true and, held by the keeper, stays high until CLK falls.
// Drive 4: every device 4 times the _1 width (the same function and timing rules).
`default_nettype none
module voltdom__sror4_4 (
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

// voltdom__tap_1: well tap; joins VPWR to the nwell (VPB) and VGND to the substrate (VNB). No logic.
`default_nettype none
module voltdom__tap_1 (VPWR, VGND, VPB, VNB);
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
endmodule
`default_nettype wire

// voltdom__tiehi_1: tie-high cell, output HI is constant logic 1 (driven from VPWR, no gate on a rail).
`default_nettype none
module voltdom__tiehi_1 (
    output wire HI,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign HI = 1'b1;
endmodule
`default_nettype wire

// voltdom__tielo_1: tie-low cell, output LO is constant logic 0 (driven from VGND, no gate on a rail).
`default_nettype none
module voltdom__tielo_1 (
    output wire LO,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign LO = 1'b0;
endmodule
`default_nettype wire

// voltdom__xcdand2_1: Cross-Coupled Domino AND2 (dual rail, partial products). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y rises when A and B are 1, Y_N when A_N or B_N is 1; a risen
// output stays 1 until the next precharge. With dual-rail inputs exactly one output rises: Y = A&B, Y_N = !(A&B).
`default_nettype none
module voltdom__xcdand2_1 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire A_N,
    input  wire B_N,
    input  wire CLK,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    always @* begin
        if (!CLK) begin
            Y = 1'b0;
            Y_N = 1'b0;
        end else begin
            if (A & B) Y = 1'b1;
            if (A_N | B_N) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire

// voltdom__xcdmaj3_1: Cross-Coupled Domino MAJ3 (dual rail, carry). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y rises when two of A, B, C are 1, Y_N when two of A_N, B_N, C_N are 1; a risen
// output stays 1 until the next precharge. With dual-rail inputs exactly one output rises: Y = MAJ(A,B,C), Y_N = !MAJ.
`default_nettype none
module voltdom__xcdmaj3_1 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire A_N,
    input  wire B_N,
    input  wire C_N,
    input  wire CLK,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    always @* begin
        if (!CLK) begin
            Y = 1'b0;
            Y_N = 1'b0;
        end else begin
            if (A & B | B & C | C & A) Y = 1'b1;
            if (A_N & B_N | B_N & C_N | C_N & A_N) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire

// voltdom__xcnand4_1: Cross-Coupled Domino NAND4 (dual rail). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y (NAND4) rises when any complement input A_N..D_N is 1,
// Y_N (AND4) rises when A, B, C and D are all 1; an output that has risen stays 1 until the next precharge
// (a dynamic node discharges at most once per evaluation). With valid dual-rail inputs exactly one output rises;
// with no input word yet (all inputs 0) both stay 0, as the dynamic nodes float on their keepers.
`default_nettype none
module voltdom__xcnand4_1 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
    input  wire A_N,
    input  wire B_N,
    input  wire C_N,
    input  wire D_N,
    input  wire CLK,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    always @* begin
        if (!CLK) begin
            Y = 1'b0;
            Y_N = 1'b0;
        end else begin
            if (A_N | B_N | C_N | D_N) Y = 1'b1;
            if (A & B & C & D) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire

// voltdom__xcnand4_2: Cross-Coupled Domino NAND4 (dual rail). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y (NAND4) rises when any complement input A_N..D_N is 1,
// Y_N (AND4) rises when A, B, C and D are all 1; an output that has risen stays 1 until the next precharge
// (a dynamic node discharges at most once per evaluation). With valid dual-rail inputs exactly one output rises;
// with no input word yet (all inputs 0) both stay 0, as the dynamic nodes float on their keepers.
`default_nettype none
module voltdom__xcnand4_2 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
    input  wire A_N,
    input  wire B_N,
    input  wire C_N,
    input  wire D_N,
    input  wire CLK,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    always @* begin
        if (!CLK) begin
            Y = 1'b0;
            Y_N = 1'b0;
        end else begin
            if (A_N | B_N | C_N | D_N) Y = 1'b1;
            if (A & B & C & D) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire

// voltdom__xcnor4_1: Cross-Coupled Domino NOR4 (dual rail). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y (NOR4) rises when A_N, B_N, C_N and D_N are all 1,
// Y_N (OR4) rises when any of A..D is 1; an output that has risen stays 1 until the next precharge
// (a dynamic node discharges at most once per evaluation). With valid dual-rail inputs exactly one output rises;
// with no input word yet (all inputs 0) both stay 0, as the dynamic nodes float on their keepers.
`default_nettype none
module voltdom__xcnor4_1 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
    input  wire A_N,
    input  wire B_N,
    input  wire C_N,
    input  wire D_N,
    input  wire CLK,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    always @* begin
        if (!CLK) begin
            Y = 1'b0;
            Y_N = 1'b0;
        end else begin
            if (A_N & B_N & C_N & D_N) Y = 1'b1;
            if (A | B | C | D) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire

// voltdom__xcnor4_2: Cross-Coupled Domino NOR4 (dual rail). Behavioural model of precharge/evaluate.
// CLK=0: precharge, both outputs 0. CLK=1: evaluate; Y (NOR4) rises when A_N, B_N, C_N and D_N are all 1,
// Y_N (OR4) rises when any of A..D is 1; an output that has risen stays 1 until the next precharge
// (a dynamic node discharges at most once per evaluation). With valid dual-rail inputs exactly one output rises;
// with no input word yet (all inputs 0) both stay 0, as the dynamic nodes float on their keepers.
`default_nettype none
module voltdom__xcnor4_2 (
    output reg  Y,
    output reg  Y_N,
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
    input  wire A_N,
    input  wire B_N,
    input  wire C_N,
    input  wire D_N,
    input  wire CLK,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    always @* begin
        if (!CLK) begin
            Y = 1'b0;
            Y_N = 1'b0;
        end else begin
            if (A_N & B_N & C_N & D_N) Y = 1'b1;
            if (A | B | C | D) Y_N = 1'b1;
        end
    end
endmodule
`default_nettype wire
