// ep12_a21oi_1 model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_a21oi_1 (A1, A2, B1, Y, VDD, VSS, VPB, VNB);
  input A1;
  input A2;
  input B1;
  output Y;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 => Y) = (0.1570, 0.0668);
    (A2 => Y) = (0.1384, 0.0644);
    (B1 => Y) = (0.1361, 0.0423);
  endspecify
endmodule
`endcelldefine
