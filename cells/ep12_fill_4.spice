* SPICE netlist written by epstick.netlist
* Top cell: ep12_fill_4

.subckt ep12_fill_4 VDD VSS VPB VNB
.ends ep12_fill_4
