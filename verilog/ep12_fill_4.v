// ep12_fill_4 model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_fill_4 (VDD, VSS, VPB, VNB);
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
endmodule
`endcelldefine
