// 4-bit counter with a synchronous load and an asynchronous active-low reset: the flop design of
// the SDF check (issue 20), mapped by Yosys (dfflibmap + abc) onto epric's library.
module count4 (input clk, input rst_n, input load, input [3:0] d, output reg [3:0] q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'd0;
    else if (load) q <= d;
    else q <= q + 4'd1;
endmodule
