// Ten kit inverters in a row: the POCV check's path (OpenSTA's LVF arrival sigma against a
// transistor-level Monte Carlo of the same chain); only inv_1's LVF is needed.
module chain10_inv (input in, output out);
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
  sg13g2_inv_1 u1  (.A(in), .Y(n1));
  sg13g2_inv_1 u2  (.A(n1), .Y(n2));
  sg13g2_inv_1 u3  (.A(n2), .Y(n3));
  sg13g2_inv_1 u4  (.A(n3), .Y(n4));
  sg13g2_inv_1 u5  (.A(n4), .Y(n5));
  sg13g2_inv_1 u6  (.A(n5), .Y(n6));
  sg13g2_inv_1 u7  (.A(n6), .Y(n7));
  sg13g2_inv_1 u8  (.A(n7), .Y(n8));
  sg13g2_inv_1 u9  (.A(n8), .Y(n9));
  sg13g2_inv_1 u10 (.A(n9), .Y(out));
endmodule
