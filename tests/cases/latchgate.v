// The latch design with its register's clock gated by the kit's integrated clock gate.
module latchgate (input clk, input rst_n, input en, input [1:0] d, output reg [1:0] q, output y);
  wire gclk;
  reg l;
  sg13g2_lgcp_1 icg (.GCLK(gclk), .CLK(clk), .GATE(en));
  always @* if (clk) l = q[0] ^ d[1];
  always @(posedge gclk or negedge rst_n)
    if (!rst_n) q <= 2'b0;
    else q <= {l, d[0]};
  assign y = l;
endmodule
