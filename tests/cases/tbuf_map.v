// Yosys techmap: a three-state buffer ($_TBUF_, enable active high) onto the kit's ebufn_2
// (enable active low); the enable's inverter is left as a $_NOT_ for abc to map onto the library.
module \$_TBUF_ (input A, input E, output Y);
  wire e_n;
  \$_NOT_ inv (.A(E), .Y(e_n));
  sg13g2_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(e_n), .Z(Y));
endmodule
