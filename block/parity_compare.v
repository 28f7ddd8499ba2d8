// 8-bit parity and compare

module parity_compare (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire       parity,
    output wire       equal,
    output wire       greater,
    output wire [1:0] version
);

  assign parity  = ^a;
  assign equal   = (a == b);
  assign greater = (a > b);
  assign version = 2'b01;

endmodule
