// A behavioural parity_compare, right in every output
module parity_compare (input [7:0] a, input [7:0] b, output parity, output equal,
                       output greater, output [1:0] version);
  assign parity = ^a;
  assign equal = a == b;
  assign greater = a > b;
  assign version = 2'b01;
endmodule
