// 4-bit counter with synchronous load and an asynchronous active-low reset (issue 16: Yosys maps
// it with dfflibmap + abc onto epric's library, OpenSTA reports setup and hold on it).
module counter (input clk, input rst_n, input load, input [3:0] d, output reg [3:0] q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'd0;
    else if (load) q <= d;
    else q <= q + 4'd1;
endmodule
