// ep12_nand2_1 model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_nand2_1 (A, B, Y, VDD, VSS, VPB, VNB);
  input A;
  input B;
  output Y;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
  assign Y = ~(A&B);
  specify
    (A => Y) = (0.0719, 0.0544);
    (B => Y) = (0.0810, 0.0573);
  endspecify
endmodule
`endcelldefine
