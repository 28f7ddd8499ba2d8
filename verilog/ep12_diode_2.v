// ep12_diode_2 model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_diode_2 (DIODE, VDD, VSS, VPB, VNB);
  input DIODE;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
endmodule
`endcelldefine
