// A 4-bit ALU slice on a shared three-state bus, mapped by Yosys onto epric's library:
// add / and / or / xor selected by op, a zero flag, the ALU result and operand b each driven onto
// `bus` through three-state buffers (two drivers per bus bit), and a constant id field that
// Yosys maps to tie cells (hilomap).
module alu_bus (input [3:0] a, input [3:0] b, input [1:0] op, input ci, input oe_alu, input oe_b,
                output [3:0] bus, output co, output zero, output [1:0] id);
  reg [4:0] r;
  always @* case (op)
    2'b00: r = a + b + ci;
    2'b01: r = {1'b0, a & ~b};
    2'b10: r = {1'b0, a | b};
    default: r = {1'b0, a ^ b};
  endcase
  assign co = r[4];
  assign zero = ~|r[3:0];
  assign bus = oe_alu ? r[3:0] : 4'bz;
  assign bus = oe_b ? b : 4'bz;
  assign id = 2'b10;
endmodule
