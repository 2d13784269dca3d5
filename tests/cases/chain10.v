// Ten stages through all eight characterised cells (chain8 plus inv_1 and nand2_1 before the
// buffer): the POCV check's whole-library path.  Side inputs from the ports `one` and `zero`
// (set_case_analysis in STA, tied to VDD/VSS in ngspice) so each stage is sensitised.
module chain10 (input in, input one, input zero, output out);
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
  sg13g2_inv_1   u1  (.A(in), .Y(n1));
  sg13g2_nand2_1 u2  (.A(n1), .B(one), .Y(n2));
  sg13g2_nor2_2  u3  (.A(n2), .B(zero), .Y(n3));
  sg13g2_a21oi_1 u4  (.A1(n3), .A2(one), .B1(zero), .Y(n4));
  sg13g2_o21ai_1 u5  (.A1(n4), .A2(zero), .B1(one), .Y(n5));
  sg13g2_mux2_1  u6  (.A0(n5), .A1(one), .S(zero), .X(n6));
  sg13g2_xor2_1  u7  (.A(n6), .B(one), .X(n7));
  sg13g2_inv_1   u8  (.A(n7), .Y(n8));
  sg13g2_nand2_1 u9  (.A(n8), .B(one), .Y(n9));
  sg13g2_buf_8   u10 (.A(n9), .X(out));
endmodule
