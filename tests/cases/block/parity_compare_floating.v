// A parity_compare that leaves parity undriven
module parity_compare (input [7:0] a, input [7:0] b, output parity, output equal,
                       output greater, output [1:0] version);
  assign equal = a == b;
  assign greater = a > b;
  assign version = 2'b01;
endmodule
