// A parity_compare whose outputs skip their registers, a cycle early
module parity_compare (input clk, input rst_n, input [7:0] a, input [7:0] b, output parity,
                       output equal, output greater, output [1:0] version);
  wire [7:0] a_q, b_q;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : operand
      ep12_dfbbp_1 a_reg (.D(a[i]), .CLK(clk), .SET_B(1'b1), .RESET_B(rst_n), .Q(a_q[i]), .Q_N());
      ep12_dfbbp_1 b_reg (.D(b[i]), .CLK(clk), .SET_B(1'b1), .RESET_B(rst_n), .Q(b_q[i]), .Q_N());
    end
  endgenerate

  assign parity = ^a_q;
  assign equal = a_q == b_q;
  assign greater = a_q > b_q;
  assign version = 2'b01;
endmodule
