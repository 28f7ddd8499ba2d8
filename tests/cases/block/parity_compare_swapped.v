// A parity_compare with the operands of greater swapped, as in case 1 of the second review
module parity_compare (input [7:0] a, input [7:0] b, output parity, output equal,
                       output greater, output [1:0] version);
  assign parity = ^a;
  assign equal = a == b;
  assign greater = b > a;
  assign version = 2'b01;
endmodule
