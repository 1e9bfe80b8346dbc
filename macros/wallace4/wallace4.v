// voltdom__wallace4: 4x4 Wallace tree multiplier, hand-written structure (macros/wallace4/README.md gives the stages).
// Style-free: the dual-rail gates come from macros/wallace4/<style>.v. Launch: eight voltdom__dfn_1 (negative edge)
// give a and b on both rails for the evaluate phase (CLK=1); capture: eight voltdom__dfn_1 take the true rail of each
// product bit at the end of evaluation. p = a*b two falling edges after A, B are presented.
`default_nettype none
// half adder: s = a^b, c = a&b, both on two rails
module ha (input wire clk, a, a_n, b, b_n, output wire s, s_n, c, c_n);
    dr_xor2 x (.clk(clk), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .y(s), .y_n(s_n));
    dr_and2 g (.clk(clk), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .y(c), .y_n(c_n));
endmodule
// half adder whose sum is a product bit: the sum's true rail only
module ha_o (input wire clk, a, a_n, b, b_n, output wire s, c, c_n);
    sr_xor2 x (.clk(clk), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .y(s));
    dr_and2 g (.clk(clk), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .y(c), .y_n(c_n));
endmodule
// full adder: p = a^b, g = a&b, s = p^ci, co = g | p&ci
module fa (input wire clk, a, a_n, b, b_n, ci, ci_n, output wire s, s_n, co, co_n);
    wire p, p_n, g, g_n;
    dr_xor2  xp (.clk(clk), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .y(p), .y_n(p_n));
    dr_and2  xg (.clk(clk), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .y(g), .y_n(g_n));
    dr_xor2  xs (.clk(clk), .a(p), .a_n(p_n), .b(ci), .b_n(ci_n), .y(s), .y_n(s_n));
    dr_carry xc (.clk(clk), .p(p), .p_n(p_n), .g(g), .g_n(g_n), .c(ci), .c_n(ci_n), .co(co), .co_n(co_n));
endmodule
// full adder whose sum is a product bit
module fa_o (input wire clk, a, a_n, b, b_n, ci, ci_n, output wire s, co, co_n);
    wire p, p_n, g, g_n;
    dr_xor2  xp (.clk(clk), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .y(p), .y_n(p_n));
    dr_and2  xg (.clk(clk), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .y(g), .y_n(g_n));
    sr_xor2  xs (.clk(clk), .a(p), .a_n(p_n), .b(ci), .b_n(ci_n), .y(s));
    dr_carry xc (.clk(clk), .p(p), .p_n(p_n), .g(g), .g_n(g_n), .c(ci), .c_n(ci_n), .co(co), .co_n(co_n));
endmodule

module voltdom__wallace4 (CLK, A0, A1, A2, A3, B0, B1, B2, B3, P0, P1, P2, P3, P4, P5, P6, P7);
    input  wire CLK, A0, A1, A2, A3, B0, B1, B2, B3;
    output wire P0, P1, P2, P3, P4, P5, P6, P7;
    wire [3:0] a, a_n, b, b_n;
    wire [7:0] p;
    // launch registers (Q and Q_N: both rails)
    voltdom__dfn_1 ra0 (.CLK(CLK), .D(A0), .Q(a[0]), .Q_N(a_n[0]));
    voltdom__dfn_1 ra1 (.CLK(CLK), .D(A1), .Q(a[1]), .Q_N(a_n[1]));
    voltdom__dfn_1 ra2 (.CLK(CLK), .D(A2), .Q(a[2]), .Q_N(a_n[2]));
    voltdom__dfn_1 ra3 (.CLK(CLK), .D(A3), .Q(a[3]), .Q_N(a_n[3]));
    voltdom__dfn_1 rb0 (.CLK(CLK), .D(B0), .Q(b[0]), .Q_N(b_n[0]));
    voltdom__dfn_1 rb1 (.CLK(CLK), .D(B1), .Q(b[1]), .Q_N(b_n[1]));
    voltdom__dfn_1 rb2 (.CLK(CLK), .D(B2), .Q(b[2]), .Q_N(b_n[2]));
    voltdom__dfn_1 rb3 (.CLK(CLK), .D(B3), .Q(b[3]), .Q_N(b_n[3]));
    // 16 partial products pij = a[i] & b[j], weight i+j (p00 is product bit 0: true rail only)
    wire p01, p01_n, p02, p02_n, p03, p03_n, p10, p10_n, p11, p11_n, p12, p12_n, p13, p13_n;
    wire p20, p20_n, p21, p21_n, p22, p22_n, p23, p23_n, p30, p30_n, p31, p31_n, p32, p32_n, p33, p33_n;
    sr_and2 m00 (.clk(CLK), .a(a[0]), .b(b[0]), .y(p[0]));
    dr_and2 m01 (.clk(CLK), .a(a[0]), .a_n(a_n[0]), .b(b[1]), .b_n(b_n[1]), .y(p01), .y_n(p01_n));
    dr_and2 m02 (.clk(CLK), .a(a[0]), .a_n(a_n[0]), .b(b[2]), .b_n(b_n[2]), .y(p02), .y_n(p02_n));
    dr_and2 m03 (.clk(CLK), .a(a[0]), .a_n(a_n[0]), .b(b[3]), .b_n(b_n[3]), .y(p03), .y_n(p03_n));
    dr_and2 m10 (.clk(CLK), .a(a[1]), .a_n(a_n[1]), .b(b[0]), .b_n(b_n[0]), .y(p10), .y_n(p10_n));
    dr_and2 m11 (.clk(CLK), .a(a[1]), .a_n(a_n[1]), .b(b[1]), .b_n(b_n[1]), .y(p11), .y_n(p11_n));
    dr_and2 m12 (.clk(CLK), .a(a[1]), .a_n(a_n[1]), .b(b[2]), .b_n(b_n[2]), .y(p12), .y_n(p12_n));
    dr_and2 m13 (.clk(CLK), .a(a[1]), .a_n(a_n[1]), .b(b[3]), .b_n(b_n[3]), .y(p13), .y_n(p13_n));
    dr_and2 m20 (.clk(CLK), .a(a[2]), .a_n(a_n[2]), .b(b[0]), .b_n(b_n[0]), .y(p20), .y_n(p20_n));
    dr_and2 m21 (.clk(CLK), .a(a[2]), .a_n(a_n[2]), .b(b[1]), .b_n(b_n[1]), .y(p21), .y_n(p21_n));
    dr_and2 m22 (.clk(CLK), .a(a[2]), .a_n(a_n[2]), .b(b[2]), .b_n(b_n[2]), .y(p22), .y_n(p22_n));
    dr_and2 m23 (.clk(CLK), .a(a[2]), .a_n(a_n[2]), .b(b[3]), .b_n(b_n[3]), .y(p23), .y_n(p23_n));
    dr_and2 m30 (.clk(CLK), .a(a[3]), .a_n(a_n[3]), .b(b[0]), .b_n(b_n[0]), .y(p30), .y_n(p30_n));
    dr_and2 m31 (.clk(CLK), .a(a[3]), .a_n(a_n[3]), .b(b[1]), .b_n(b_n[1]), .y(p31), .y_n(p31_n));
    dr_and2 m32 (.clk(CLK), .a(a[3]), .a_n(a_n[3]), .b(b[2]), .b_n(b_n[2]), .y(p32), .y_n(p32_n));
    dr_and2 m33 (.clk(CLK), .a(a[3]), .a_n(a_n[3]), .b(b[3]), .b_n(b_n[3]), .y(p33), .y_n(p33_n));
    // stage 1 (column heights 1 2 3 4 3 2 1): w1 HA, w2 FA, w3 FA (+p30 passes), w4 FA, w5 HA (p33 passes)
    wire h1c, h1c_n, f2s, f2s_n, f2c, f2c_n, f3s, f3s_n, f3c, f3c_n, f4s, f4s_n, f4c, f4c_n, h5s, h5s_n, h5c, h5c_n;
    ha_o h1 (.clk(CLK), .a(p01), .a_n(p01_n), .b(p10), .b_n(p10_n), .s(p[1]), .c(h1c), .c_n(h1c_n));
    fa   f2 (.clk(CLK), .a(p02), .a_n(p02_n), .b(p11), .b_n(p11_n), .ci(p20), .ci_n(p20_n), .s(f2s), .s_n(f2s_n), .co(f2c), .co_n(f2c_n));
    fa   f3 (.clk(CLK), .a(p03), .a_n(p03_n), .b(p12), .b_n(p12_n), .ci(p21), .ci_n(p21_n), .s(f3s), .s_n(f3s_n), .co(f3c), .co_n(f3c_n));
    fa   f4 (.clk(CLK), .a(p13), .a_n(p13_n), .b(p22), .b_n(p22_n), .ci(p31), .ci_n(p31_n), .s(f4s), .s_n(f4s_n), .co(f4c), .co_n(f4c_n));
    ha   h5 (.clk(CLK), .a(p23), .a_n(p23_n), .b(p32), .b_n(p32_n), .s(h5s), .s_n(h5s_n), .c(h5c), .c_n(h5c_n));
    // stage 2 (heights 1 1 2 3 2 2 2): w2 HA, w3 FA, w4 HA, w5 HA, w6 HA
    wire g2c, g2c_n, g3s, g3s_n, g3c, g3c_n, g4s, g4s_n, g4c, g4c_n, g5s, g5s_n, g5c, g5c_n, g6s, g6s_n, g6c, g6c_n;
    ha_o g2 (.clk(CLK), .a(f2s), .a_n(f2s_n), .b(h1c), .b_n(h1c_n), .s(p[2]), .c(g2c), .c_n(g2c_n));
    fa   g3 (.clk(CLK), .a(f3s), .a_n(f3s_n), .b(p30), .b_n(p30_n), .ci(f2c), .ci_n(f2c_n), .s(g3s), .s_n(g3s_n), .co(g3c), .co_n(g3c_n));
    ha   g4 (.clk(CLK), .a(f4s), .a_n(f4s_n), .b(f3c), .b_n(f3c_n), .s(g4s), .s_n(g4s_n), .c(g4c), .c_n(g4c_n));
    ha   g5 (.clk(CLK), .a(h5s), .a_n(h5s_n), .b(f4c), .b_n(f4c_n), .s(g5s), .s_n(g5s_n), .c(g5c), .c_n(g5c_n));
    ha   g6 (.clk(CLK), .a(p33), .a_n(p33_n), .b(h5c), .b_n(h5c_n), .s(g6s), .s_n(g6s_n), .c(g6c), .c_n(g6c_n));
    // final carry-propagate adder (ripple) on w3..w7 (heights 1 1 1 2 2 2 2 1)
    wire k3c, k3c_n, k4c, k4c_n, k5c, k5c_n, k6c, k6c_n;
    ha_o k3 (.clk(CLK), .a(g3s), .a_n(g3s_n), .b(g2c), .b_n(g2c_n), .s(p[3]), .c(k3c), .c_n(k3c_n));
    fa_o k4 (.clk(CLK), .a(g4s), .a_n(g4s_n), .b(g3c), .b_n(g3c_n), .ci(k3c), .ci_n(k3c_n), .s(p[4]), .co(k4c), .co_n(k4c_n));
    fa_o k5 (.clk(CLK), .a(g5s), .a_n(g5s_n), .b(g4c), .b_n(g4c_n), .ci(k4c), .ci_n(k4c_n), .s(p[5]), .co(k5c), .co_n(k5c_n));
    fa_o k6 (.clk(CLK), .a(g6s), .a_n(g6s_n), .b(g5c), .b_n(g5c_n), .ci(k5c), .ci_n(k5c_n), .s(p[6]), .co(k6c), .co_n(k6c_n));
    // w7: g6c + k6c (no carry out of a 4x4 product)
    sr_xor2  k7 (.clk(CLK), .a(g6c), .a_n(g6c_n), .b(k6c), .b_n(k6c_n), .y(p[7]));
    // capture registers: true rail of each product bit
    voltdom__dfn_1 rp0 (.CLK(CLK), .D(p[0]), .Q(P0), .Q_N());
    voltdom__dfn_1 rp1 (.CLK(CLK), .D(p[1]), .Q(P1), .Q_N());
    voltdom__dfn_1 rp2 (.CLK(CLK), .D(p[2]), .Q(P2), .Q_N());
    voltdom__dfn_1 rp3 (.CLK(CLK), .D(p[3]), .Q(P3), .Q_N());
    voltdom__dfn_1 rp4 (.CLK(CLK), .D(p[4]), .Q(P4), .Q_N());
    voltdom__dfn_1 rp5 (.CLK(CLK), .D(p[5]), .Q(P5), .Q_N());
    voltdom__dfn_1 rp6 (.CLK(CLK), .D(p[6]), .Q(P6), .Q_N());
    voltdom__dfn_1 rp7 (.CLK(CLK), .D(p[7]), .Q(P7), .Q_N());
endmodule
`default_nettype wire
