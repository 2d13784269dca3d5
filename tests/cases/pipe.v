// flop -> logic -> flop: f1 toggles every clock (D = !Q), its Q runs through six stages of the
// characterised cells into f2.  Side inputs come from `one`/`zero` (set_case_analysis in STA,
// tied in ngspice).  Whole-path check: transistor-level ngspice at OpenSTA's minimum period.
module pipe (input CLK, input RESET_B, input one, input zero, output Q2);
  wire q1, d1, n1, n2, n3, n4, n5, n6;
  sg13g2_dfrbpq_1 f1 (.Q(q1), .CLK(CLK), .D(d1), .RESET_B(RESET_B));
  sg13g2_inv_1    t1 (.A(q1), .Y(d1));
  sg13g2_nand2_1  u1 (.A(q1), .B(one), .Y(n1));
  sg13g2_nor2_2   u2 (.A(n1), .B(zero), .Y(n2));
  sg13g2_a21oi_1  u3 (.A1(n2), .A2(one), .B1(zero), .Y(n3));
  sg13g2_o21ai_1  u4 (.A1(n3), .A2(zero), .B1(one), .Y(n4));
  sg13g2_xor2_1   u5 (.A(n4), .B(one), .X(n5));
  sg13g2_mux2_1   u6 (.A0(n5), .A1(one), .S(zero), .X(n6));
  sg13g2_dfrbpq_1 f2 (.Q(Q2), .CLK(CLK), .D(n6), .RESET_B(RESET_B));
endmodule
