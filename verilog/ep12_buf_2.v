// ep12_buf_2 model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_buf_2 (A, X, VDD, VSS, VPB, VNB);
  input A;
  output X;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
  assign X = A;
  specify
    (A => X) = (0.1016, 0.1405);
  endspecify
endmodule
`endcelldefine
