* SPICE netlist written by epstick.netlist
* Top cell: suffix_reserved

.subckt suffix_reserved gnd_3 x
Xload x gnd_1 two
Xshort gnd_1 gnd_3 two
Xtail Gnd_2 gnd_3 two
.ends suffix_reserved
