// 8-bit parity and compare, registered, with a scan chain

module parity_compare (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       scan_en,
    input  wire       scan_in,
    input  wire [7:0] a,
    input  wire [7:0] b,
    output reg        parity,
    output reg        equal,
    output reg        greater,
    output wire       scan_out,
    output wire [1:0] version
);

  wire [15:0] operands = {b, a};
  wire [15:0] operands_q;
  wire [7:0] a_q = operands_q[7:0];
  wire [7:0] b_q = operands_q[15:8];

  // Register the operands on one scan chain, scan_in to a_q[0] up to b_q[7]
  wire [15:0] chain = {operands_q[14:0], scan_in};

  genvar index;
  generate
    for (index = 0; index < 16; index = index + 1) begin : operand
      scan_register register (
          .clk(clk),
          .rst_n(rst_n),
          .scan_en(scan_en),
          .scan_d(chain[index]),
          .d(operands[index]),
          .q(operands_q[index])
      );
    end
  endgenerate

  assign scan_out = operands_q[15];

  // Register the results; equal resets to 1, as for two zero operands
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      parity  <= 1'b0;
      equal   <= 1'b1;
      greater <= 1'b0;
    end else begin
      parity  <= ^a_q;
      equal   <= (a_q == b_q);
      greater <= (a_q > b_q);
    end

  assign version = 2'b01;

endmodule

// Scan register, cleared by rst_n; block/scanflops.v maps it onto ep12_sdfbbp_1
module scan_register (
    input  wire clk,
    input  wire rst_n,
    input  wire scan_en,
    input  wire scan_d,
    input  wire d,
    output reg  q
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else q <= scan_en ? scan_d : d;

endmodule
