// ep12_nor2_1 model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_nor2_1 (A, B, Y, VDD, VSS, VPB, VNB);
  input A;
  input B;
  output Y;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
  assign Y = ~(A|B);
  specify
    (A => Y) = (0.1305, 0.0460);
    (B => Y) = (0.1169, 0.0423);
  endspecify
endmodule
`endcelldefine
