* ep12_fill_1 schematic, written by epstick.netlist
.subckt ep12_fill_1 VDD VSS VPB VNB
.ends ep12_fill_1
