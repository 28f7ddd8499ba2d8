// A registered parity_compare from before the scan chain, without its scan ports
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

  ep12_dfbbp_1 parity_reg (.D(^a_q), .CLK(clk), .SET_B(1'b1), .RESET_B(rst_n), .Q(parity), .Q_N());
  ep12_dfbbp_1 equal_reg (.D(a_q == b_q), .CLK(clk), .SET_B(rst_n), .RESET_B(1'b1), .Q(equal), .Q_N());
  ep12_dfbbp_1 greater_reg (.D(a_q > b_q), .CLK(clk), .SET_B(1'b1), .RESET_B(rst_n), .Q(greater), .Q_N());
  assign version = 2'b01;
endmodule
