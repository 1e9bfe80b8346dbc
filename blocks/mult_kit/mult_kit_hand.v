// mult_kit_hand: the 4x4 Wallace-tree multiplier written by hand in sky130_fd_sc_hd cells (issue 13, the
// reference): a[3:0], b[3:0] from dfxtp_1 registers, 16 and2_1 partial products, two greedy Wallace stages of
// fa_1/ha_1 (docs/multiplier_kit.md lists them), a ripple carry-propagate adder, p[7:0] into dfxtp_1 registers.
// Net names: qa<i>, qb<j> the launch registers' outputs (not a0: SPICE and netgen do not tell a0 from the port A0);
// pp<i><j> = qa<i> & qb<j> (column i+j); s/c<stage><col> sum and carry of the adder in that column;
// pd<k> the capture register's D (the bench measures the delay there; bench/mult/netnames.py finds its aliases).
module mult_kit_hand (CLK, A0, A1, A2, A3, B0, B1, B2, B3, P0, P1, P2, P3, P4, P5, P6, P7);
  input CLK, A0, A1, A2, A3, B0, B1, B2, B3;
  output P0, P1, P2, P3, P4, P5, P6, P7;
  wire qa0, qa1, qa2, qa3, qb0, qb1, qb2, qb3;
  wire pp01, pp02, pp03, pp10, pp11, pp12, pp13, pp20, pp21, pp22, pp23, pp30, pp31, pp32, pp33;
  wire pd0, pd1, pd2, pd3, pd4, pd5, pd6, pd7;
  // launch registers
  sky130_fd_sc_hd__dfxtp_1 ra0 (.CLK(CLK), .D(A0), .Q(qa0));
  sky130_fd_sc_hd__dfxtp_1 ra1 (.CLK(CLK), .D(A1), .Q(qa1));
  sky130_fd_sc_hd__dfxtp_1 ra2 (.CLK(CLK), .D(A2), .Q(qa2));
  sky130_fd_sc_hd__dfxtp_1 ra3 (.CLK(CLK), .D(A3), .Q(qa3));
  sky130_fd_sc_hd__dfxtp_1 rb0 (.CLK(CLK), .D(B0), .Q(qb0));
  sky130_fd_sc_hd__dfxtp_1 rb1 (.CLK(CLK), .D(B1), .Q(qb1));
  sky130_fd_sc_hd__dfxtp_1 rb2 (.CLK(CLK), .D(B2), .Q(qb2));
  sky130_fd_sc_hd__dfxtp_1 rb3 (.CLK(CLK), .D(B3), .Q(qb3));
  // 16 partial products (pp00 is the product's bit 0: named pd0)
  sky130_fd_sc_hd__and2_1 g00 (.A(qa0), .B(qb0), .X(pd0));
  sky130_fd_sc_hd__and2_1 g01 (.A(qa0), .B(qb1), .X(pp01));
  sky130_fd_sc_hd__and2_1 g02 (.A(qa0), .B(qb2), .X(pp02));
  sky130_fd_sc_hd__and2_1 g03 (.A(qa0), .B(qb3), .X(pp03));
  sky130_fd_sc_hd__and2_1 g10 (.A(qa1), .B(qb0), .X(pp10));
  sky130_fd_sc_hd__and2_1 g11 (.A(qa1), .B(qb1), .X(pp11));
  sky130_fd_sc_hd__and2_1 g12 (.A(qa1), .B(qb2), .X(pp12));
  sky130_fd_sc_hd__and2_1 g13 (.A(qa1), .B(qb3), .X(pp13));
  sky130_fd_sc_hd__and2_1 g20 (.A(qa2), .B(qb0), .X(pp20));
  sky130_fd_sc_hd__and2_1 g21 (.A(qa2), .B(qb1), .X(pp21));
  sky130_fd_sc_hd__and2_1 g22 (.A(qa2), .B(qb2), .X(pp22));
  sky130_fd_sc_hd__and2_1 g23 (.A(qa2), .B(qb3), .X(pp23));
  sky130_fd_sc_hd__and2_1 g30 (.A(qa3), .B(qb0), .X(pp30));
  sky130_fd_sc_hd__and2_1 g31 (.A(qa3), .B(qb1), .X(pp31));
  sky130_fd_sc_hd__and2_1 g32 (.A(qa3), .B(qb2), .X(pp32));
  sky130_fd_sc_hd__and2_1 g33 (.A(qa3), .B(qb3), .X(pp33));
  // stage 1 (heights 1 2 3 4 3 2 1 -> 1 1 2 3 2 2 2): every triple a full adder, a pair left over a half adder
  wire c11, s12, c12, s13, c13, s14, c14, s15, c15;
  sky130_fd_sc_hd__ha_1 h11 (.A(pp01), .B(pp10), .SUM(pd1), .COUT(c11));
  sky130_fd_sc_hd__fa_1 f12 (.A(pp02), .B(pp11), .CIN(pp20), .SUM(s12), .COUT(c12));
  sky130_fd_sc_hd__fa_1 f13 (.A(pp03), .B(pp12), .CIN(pp21), .SUM(s13), .COUT(c13));   // pp30 passes
  sky130_fd_sc_hd__fa_1 f14 (.A(pp13), .B(pp22), .CIN(pp31), .SUM(s14), .COUT(c14));
  sky130_fd_sc_hd__ha_1 h15 (.A(pp23), .B(pp32), .SUM(s15), .COUT(c15));           // pp33 passes
  // stage 2 (heights 1 1 2 3 2 2 2 -> 1 1 1 2 2 2 2 1): the same rule
  wire c22, s23, c23, s24, c24, s25, c25, s26, c26;
  sky130_fd_sc_hd__ha_1 h22 (.A(s12), .B(c11), .SUM(pd2), .COUT(c22));
  sky130_fd_sc_hd__fa_1 f23 (.A(s13), .B(pp30), .CIN(c12), .SUM(s23), .COUT(c23));
  sky130_fd_sc_hd__ha_1 h24 (.A(s14), .B(c13), .SUM(s24), .COUT(c24));
  sky130_fd_sc_hd__ha_1 h25 (.A(s15), .B(c14), .SUM(s25), .COUT(c25));
  sky130_fd_sc_hd__ha_1 h26 (.A(pp33), .B(c15), .SUM(s26), .COUT(c26));
  // carry-propagate adder over columns 3..7 (ripple; the product is below 256, so column 7 needs no carry out)
  wire k3, k4, k5, k6;
  sky130_fd_sc_hd__ha_1 r3 (.A(s23), .B(c22), .SUM(pd3), .COUT(k3));
  sky130_fd_sc_hd__fa_1 r4 (.A(s24), .B(c23), .CIN(k3), .SUM(pd4), .COUT(k4));
  sky130_fd_sc_hd__fa_1 r5 (.A(s25), .B(c24), .CIN(k4), .SUM(pd5), .COUT(k5));
  sky130_fd_sc_hd__fa_1 r6 (.A(s26), .B(c25), .CIN(k5), .SUM(pd6), .COUT(k6));
  sky130_fd_sc_hd__xor2_1 r7 (.A(c26), .B(k6), .X(pd7));
  // capture registers
  sky130_fd_sc_hd__dfxtp_1 rp0 (.CLK(CLK), .D(pd0), .Q(P0));
  sky130_fd_sc_hd__dfxtp_1 rp1 (.CLK(CLK), .D(pd1), .Q(P1));
  sky130_fd_sc_hd__dfxtp_1 rp2 (.CLK(CLK), .D(pd2), .Q(P2));
  sky130_fd_sc_hd__dfxtp_1 rp3 (.CLK(CLK), .D(pd3), .Q(P3));
  sky130_fd_sc_hd__dfxtp_1 rp4 (.CLK(CLK), .D(pd4), .Q(P4));
  sky130_fd_sc_hd__dfxtp_1 rp5 (.CLK(CLK), .D(pd5), .Q(P5));
  sky130_fd_sc_hd__dfxtp_1 rp6 (.CLK(CLK), .D(pd6), .Q(P6));
  sky130_fd_sc_hd__dfxtp_1 rp7 (.CLK(CLK), .D(pd7), .Q(P7));
endmodule
