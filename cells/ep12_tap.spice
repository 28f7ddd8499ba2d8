* SPICE netlist written by epstick.netlist
* Top cell: ep12_tap

.subckt ep12_tap VDD VSS
.ends ep12_tap
