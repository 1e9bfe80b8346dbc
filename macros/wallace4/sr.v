// SR-Domino building blocks of the 4x4 Wallace multiplier (macros/wallace4, style sr): every dual-rail signal
// is two single-rail SR-Domino gates (cells voltdom__srd*), x_n the rail that rises when x is 0. Hand-written.
// Each module has the same ports in every style (macros/wallace4/<style>.v), so wallace4.v is style-free.
`default_nettype none
// y = a&b (AND rail), y_n = a_n|b_n (OR rail)
module dr_and2 (input wire clk, a, a_n, b, b_n, output wire y, y_n);
    voltdom__srdand2_1 t (.CLK(clk), .A(a), .B(b), .Y(y));
    voltdom__srdor2_1  f (.CLK(clk), .A(a_n), .B(b_n), .Y(y_n));
endmodule
// only the true rail of a&b (a product bit that leaves the tree)
module sr_and2 (input wire clk, a, b, output wire y);
    voltdom__srdand2_1 t (.CLK(clk), .A(a), .B(b), .Y(y));
endmodule
// y = a^b, y_n = its complement: one XOR rail cell twice, the second with a and a_n swapped
module dr_xor2 (input wire clk, a, a_n, b, b_n, output wire y, y_n);
    voltdom__srdxor2_1 t (.CLK(clk), .A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y));
    voltdom__srdxor2_1 f (.CLK(clk), .A(a_n), .A_N(a), .B(b), .B_N(b_n), .Y(y_n));
endmodule
// only the true rail of a^b (a product bit)
module sr_xor2 (input wire clk, a, a_n, b, b_n, output wire y);
    voltdom__srdxor2_1 t (.CLK(clk), .A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y));
endmodule
// carry of a full adder from propagate p, generate g and carry in c: co = g | p&c, co_n = g_n & (p_n | c_n)
module dr_carry (input wire clk, p, p_n, g, g_n, c, c_n, output wire co, co_n);
    voltdom__srdao21_1 t (.CLK(clk), .A(p), .B(c), .C(g), .Y(co));
    voltdom__srdoa21_1 f (.CLK(clk), .A(p_n), .B(c_n), .C(g_n), .Y(co_n));
endmodule
`default_nettype wire
