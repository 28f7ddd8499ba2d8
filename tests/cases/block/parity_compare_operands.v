// A parity_compare whose operand registers take a and b the wrong way round
module parity_compare (input clk, input rst_n, input scan_en, input scan_in, input [7:0] a,
                       input [7:0] b, output parity, output equal, output greater,
                       output scan_out, output [1:0] version);
  wire [7:0] a_q, b_q;
  wire [15:0] chain = {b_q[6:0], a_q, scan_in};

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : operand
      ep12_sdfbbp_1 a_reg (.D(b[i]), .SCD(chain[i]), .SCE(scan_en), .CLK(clk), .SET_B(1'b1),
                           .RESET_B(rst_n), .Q(a_q[i]), .Q_N());
      ep12_sdfbbp_1 b_reg (.D(a[i]), .SCD(chain[i + 8]), .SCE(scan_en), .CLK(clk), .SET_B(1'b1),
                           .RESET_B(rst_n), .Q(b_q[i]), .Q_N());
    end
  endgenerate

  ep12_dfbbp_1 parity_reg (.D(^a_q), .CLK(clk), .SET_B(1'b1), .RESET_B(rst_n), .Q(parity), .Q_N());
  ep12_dfbbp_1 equal_reg (.D(a_q == b_q), .CLK(clk), .SET_B(rst_n), .RESET_B(1'b1), .Q(equal), .Q_N());
  ep12_dfbbp_1 greater_reg (.D(a_q > b_q), .CLK(clk), .SET_B(1'b1), .RESET_B(rst_n), .Q(greater), .Q_N());
  assign scan_out = b_q[7];

  assign version = 2'b01;
endmodule
