// 4-bit ripple adder with carry in/out and an equality flag: mapped by Yosys onto epric's cells.
module adder4 (input [3:0] a, input [3:0] b, input ci, input sel,
               output [3:0] s, output co, output eq, output [3:0] m);
  assign {co, s} = a + b + ci;
  assign eq = (a == b);
  assign m = sel ? a : b;
endmodule
