// ep12_decap_8 model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_decap_8 (VDD, VSS, VPB, VNB);
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
endmodule
`endcelldefine
