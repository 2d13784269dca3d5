// A small Moore FSM: detects the serial pattern 1011 on x (overlapping), asynchronous reset.
module fsm (input clk, input rst_n, input x, output y);
  reg [2:0] s;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) s <= 3'd0;
    else case (s)
      3'd0: s <= x ? 3'd1 : 3'd0;
      3'd1: s <= x ? 3'd1 : 3'd2;
      3'd2: s <= x ? 3'd3 : 3'd0;
      3'd3: s <= x ? 3'd4 : 3'd2;
      3'd4: s <= x ? 3'd1 : 3'd2;
      default: s <= 3'd0;
    endcase
  assign y = (s == 3'd4);
endmodule
