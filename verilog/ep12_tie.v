// ep12_tie model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_tie (HI, LO, VDD, VSS, VPB, VNB);
  output HI;
  output LO;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
