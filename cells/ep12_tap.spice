* ep12_tap schematic, written by epstick.netlist
.subckt ep12_tap VDD VSS
.ends ep12_tap
