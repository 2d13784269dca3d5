// A register whose low bit passes through a latch transparent while clk is high (time borrowing
// from the register's launch), then back into the register.
module latch (input clk, input rst_n, input [1:0] d, output reg [1:0] q, output y);
  reg l;
  always @* if (clk) l = q[0] ^ d[1];
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 2'b0;
    else q <= {l, d[0]};
  assign y = l;
endmodule
