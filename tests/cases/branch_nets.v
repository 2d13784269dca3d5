// five branched nets driven by kit cells (written by scripts/branch_nets.py; SPEF beside it)
module branch_nets (input in, input one, input zero, output out);
  wire t1, t2, t3, t4, t5, t6;
  sg13g2_buf_8 u1 (.A(in), .X(t1));
  sg13g2_inv_1 u2 (.A(t1), .Y(t2));
  sg13g2_nand2_1 u3 (.A(t2), .B(one), .Y(t3));
  sg13g2_nor2_2 u4 (.A(t3), .B(zero), .Y(t4));
  sg13g2_inv_1 u5 (.A(t4), .Y(t5));
  sg13g2_inv_1 u6 (.A(t5), .Y(t6));
  sg13g2_inv_1 l11 (.A(t1), .Y());
  sg13g2_nand2_1 l12 (.A(t1), .B(one), .Y());
  sg13g2_nor2_2 l13 (.B(t1), .A(zero), .Y());
  sg13g2_inv_1 l14 (.A(t1), .Y());
  sg13g2_a21oi_1 l15 (.A1(t1), .A2(one), .B1(zero), .Y());
  sg13g2_inv_1 l21 (.A(t2), .Y());
  sg13g2_o21ai_1 l31 (.A1(t3), .A2(zero), .B1(one), .Y());
  sg13g2_inv_1 l32 (.A(t3), .Y());
  sg13g2_buf_8 l33 (.A(t3), .X());
  sg13g2_inv_1 l41 (.A(t4), .Y());
  sg13g2_nand2_1 l42 (.B(t4), .A(one), .Y());
  sg13g2_inv_1 l51 (.A(t5), .Y());
  sg13g2_nor2_2 l52 (.A(t5), .B(zero), .Y());
  sg13g2_inv_1 l53 (.A(t5), .Y());
  sg13g2_mux2_1 l54 (.A0(t5), .A1(one), .S(zero), .X());
  assign out = t6;
endmodule
