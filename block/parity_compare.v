// 8-bit parity and compare, registered

module parity_compare (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] a,
    input  wire [7:0] b,
    output reg        parity,
    output reg        equal,
    output reg        greater,
    output wire [1:0] version
);

  reg [7:0] a_q, b_q;

  // Register the operands
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a_q <= 8'd0;
      b_q <= 8'd0;
    end else begin
      a_q <= a;
      b_q <= b;
    end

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
