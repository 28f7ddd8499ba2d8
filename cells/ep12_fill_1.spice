* SPICE netlist written by epstick.netlist
* Top cell: ep12_fill_1

.subckt ep12_fill_1 VDD VSS VPB VNB
.ends ep12_fill_1
