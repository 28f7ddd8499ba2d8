// A parity_compare whose version chain ends in one inverter too many
module parity_compare (input [7:0] a, input [7:0] b, output parity, output equal,
                       output greater, output [1:0] version);
  assign parity = ^a;
  assign equal = a == b;
  assign greater = a > b;
  assign version = 2'b00;
endmodule
