// voltdom_showcase: a small block that uses every voltdom library cell at least once, for the
// place-and-route check (blocks/showcase/flow.tcl, docs/block.md). Not a useful circuit: one dual-rail
// domino stage of each kind, single-rail domino AND4/OR4, two negative-edge registers, tie cells, a spare
// cell, an antenna diode and explicit fill/decap cells. The flow adds well taps and more fill.
// Power pins are left to the flow (global connection: VPWR/VPB -> VPWR, VGND/VNB -> VGND).
module voltdom_showcase (clk, a, b, c, d, a_n, b_n, c_n, d_n, e, q0, q1, q0_n, q1_n, y, s, ny, oy, z, z_n, co, co_n, r, m, m_n);
    input  clk, a, b, c, d, a_n, b_n, c_n, d_n, e;
    output q0, q1, q0_n, q1_n, y, s, ny, oy, z, z_n, co, co_n, r, m, m_n;
    wire hi, lo, nand_y_n, nor_y, nor_y_n, and_y, or_y, y2, nand2_y_n, g, g_n, p, p_n;
    wire clk_d, and2_y, or2_y, and4_y, pp, pp_n;

    voltdom__tiehi_1   u_hi   (.HI(hi));
    voltdom__tielo_1   u_lo   (.LO(lo));
    voltdom__diode_2   u_dio  (.DIODE(e));

    // dual-rail domino: NAND4 on the input word, NOR4 on the NAND4's dual-rail result (A = Y, A_N = Y_N)
    // and constants. Every output of every cell drives an input or a block port.
    voltdom__xcnand4_1 u_nand (.CLK(clk), .A(a), .B(b), .C(c), .D(d), .A_N(a_n), .B_N(b_n), .C_N(c_n), .D_N(d_n),
                               .Y(y), .Y_N(nand_y_n));
    voltdom__xcnor4_1  u_nor  (.CLK(clk), .A(y), .B(lo), .C(lo), .D(lo), .A_N(nand_y_n), .B_N(hi), .C_N(hi), .D_N(hi),
                               .Y(nor_y), .Y_N(nor_y_n));
    // the same pair at drive 2, its NOR4's outputs leave the block
    voltdom__xcnand4_2 u_nand2 (.CLK(clk), .A(a), .B(b), .C(c), .D(d), .A_N(a_n), .B_N(b_n), .C_N(c_n), .D_N(d_n),
                                .Y(y2), .Y_N(nand2_y_n));
    voltdom__xcnor4_2  u_nor2  (.CLK(clk), .A(y2), .B(lo), .C(lo), .D(lo), .A_N(nand2_y_n), .B_N(hi), .C_N(hi), .D_N(hi),
                                .Y(z), .Y_N(z_n));
    // single-rail domino gates fed by the dual-rail outputs
    voltdom__srand4_1  u_and  (.CLK(clk), .A(y), .B(hi), .C(a), .D(b), .Y(and_y));
    voltdom__sror4_1   u_or   (.CLK(clk), .A(nor_y_n), .B(nor_y), .C(c), .D(d), .Y(or_y));
    // capture on the falling clock edge (end of evaluation)
    voltdom__dfn_1     u_q0   (.CLK(clk), .D(and_y), .Q(q0), .Q_N(q0_n));
    voltdom__dfn_1     u_q1   (.CLK(clk), .D(or_y), .Q(q1), .Q_N(q1_n));
    voltdom__spare_1   u_spr  (.IY(s), .NY(ny), .OY(oy));

    // the multiplier's SR-Domino rails (docs/multiplier.md): the carry of a full adder on dual-rail a, b, c,
    // each dual-rail signal two single-rail gates (generate g = a&b, propagate p = a^b, carry = g | p&c)
    voltdom__srdand2_1 u_g    (.CLK(clk), .A(a), .B(b), .Y(g));
    voltdom__srdor2_1  u_gn   (.CLK(clk), .A(a_n), .B(b_n), .Y(g_n));
    voltdom__srdxor2_1 u_p    (.CLK(clk), .A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(p));
    voltdom__srdxor2_1 u_pn   (.CLK(clk), .A(a_n), .A_N(a), .B(b), .B_N(b_n), .Y(p_n));
    voltdom__srdao21_1 u_co   (.CLK(clk), .A(p), .B(c), .C(g), .Y(co));
    voltdom__srdoa21_1 u_con  (.CLK(clk), .A(p_n), .B(c_n), .C(g_n), .Y(co_n));

    // the SR drives _2 and _4 in a chain on a delayed clock (CLOCK=delayed: the clock-delay cell between the
    // launch clock and the later stages' clock, docs/clocking.md)
    voltdom__clkdly_1  u_dly  (.A(clk), .X(clk_d));
    voltdom__srand4_2  u_and2 (.CLK(clk_d), .A(a), .B(b), .C(c), .D(d), .Y(and2_y));
    voltdom__sror4_2   u_or2  (.CLK(clk_d), .A(and2_y), .B(a), .C(b), .D(c), .Y(or2_y));
    voltdom__srand4_4  u_and4 (.CLK(clk_d), .A(or2_y), .B(b), .C(c), .D(d), .Y(and4_y));
    voltdom__sror4_4   u_or4  (.CLK(clk_d), .A(and4_y), .B(a), .C(b), .D(d), .Y(r));

    // the multiplier's XC-Domino gates: a dual-rail partial product and the majority (carry) of it with c, d
    voltdom__xcdand2_1 u_pp   (.CLK(clk), .A(a), .B(b), .A_N(a_n), .B_N(b_n), .Y(pp), .Y_N(pp_n));
    voltdom__xcdmaj3_1 u_maj  (.CLK(clk), .A(pp), .B(c), .C(d), .A_N(pp_n), .B_N(c_n), .C_N(d_n), .Y(m), .Y_N(m_n));

    // physical-only cells, placed like any other cell
    voltdom__decap_8   u_dc8 ();
    voltdom__decap_4   u_dc4 ();
    voltdom__fill_2    u_f2 ();
    voltdom__fill_1    u_f1 ();
endmodule
