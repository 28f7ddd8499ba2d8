// ep12_tap model, written by epstick.verilog
`timescale 1ns / 1ps
`celldefine
module ep12_tap (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
