// ep12_inv_1 model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_inv_1 (A, Y, VDD, VSS, VPB, VNB);
  input A;
  output Y;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
  assign Y = ~A;
  specify
    (A => Y) = (0.0680, 0.0399);
  endspecify
endmodule
`endcelldefine
