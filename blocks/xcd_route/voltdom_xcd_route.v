// voltdom_xcd_route: routing test of the dual-rail XC gates of the multiplier (cells/voltdom__xcd*), hand-written.
// Placed and routed by scripts/block_flow.tcl (mk/route.mk, check route-xcd_route-*). A 2x2 slice of a multiplier:
// registers launch a[1:0], b[1:0] as dual rail (Q, Q_N), four AND2 make the partial products, MAJ3 gates combine
// them in domino (one evaluation phase), registers capture. (Net names differ in more than case: SPICE, and so
// netgen, does not tell A0 from a0.) Power by global connection in the flow.
module voltdom_xcd_route (CLK, DA0, DA1, DB0, DB1, P0, P1, P2, P3, N2, N3);
  input CLK, DA0, DA1, DB0, DB1;
  output P0, P1, P2, P3, N2, N3;
  wire a0, a0_n, a1, a1_n, b0, b0_n, b1, b1_n;
  wire p00, p00_n, p01, p01_n, p10, p10_n, p11, p11_n;
  wire c1, c1_n, c2, c2_n, q0_n, q1_n;
  voltdom__dfn_1 ra0 (.CLK(CLK), .D(DA0), .Q(a0), .Q_N(a0_n));
  voltdom__dfn_1 ra1 (.CLK(CLK), .D(DA1), .Q(a1), .Q_N(a1_n));
  voltdom__dfn_1 rb0 (.CLK(CLK), .D(DB0), .Q(b0), .Q_N(b0_n));
  voltdom__dfn_1 rb1 (.CLK(CLK), .D(DB1), .Q(b1), .Q_N(b1_n));
  voltdom__xcdand2_1 pp00 (.A(a0), .B(b0), .A_N(a0_n), .B_N(b0_n), .CLK(CLK), .Y(p00), .Y_N(p00_n));
  voltdom__xcdand2_1 pp01 (.A(a0), .B(b1), .A_N(a0_n), .B_N(b1_n), .CLK(CLK), .Y(p01), .Y_N(p01_n));
  voltdom__xcdand2_1 pp10 (.A(a1), .B(b0), .A_N(a1_n), .B_N(b0_n), .CLK(CLK), .Y(p10), .Y_N(p10_n));
  voltdom__xcdand2_1 pp11 (.A(a1), .B(b1), .A_N(a1_n), .B_N(b1_n), .CLK(CLK), .Y(p11), .Y_N(p11_n));
  voltdom__xcdmaj3_1 m1 (.A(p01), .B(p10), .C(p11), .A_N(p01_n), .B_N(p10_n), .C_N(p11_n), .CLK(CLK), .Y(c1), .Y_N(c1_n));
  voltdom__xcdmaj3_1 m2 (.A(p00), .B(c1), .C(p11), .A_N(p00_n), .B_N(c1_n), .C_N(p11_n), .CLK(CLK), .Y(c2), .Y_N(c2_n));
  voltdom__dfn_1 r0 (.CLK(CLK), .D(p00), .Q(P0), .Q_N(q0_n));
  voltdom__dfn_1 r1 (.CLK(CLK), .D(c1), .Q(P1), .Q_N(q1_n));
  voltdom__dfn_1 r2 (.CLK(CLK), .D(c2), .Q(P2), .Q_N(N2));
  voltdom__dfn_1 r3 (.CLK(CLK), .D(c2_n), .Q(P3), .Q_N(N3));
endmodule
