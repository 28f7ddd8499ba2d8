* SPICE netlist written by epstick.netlist
* Top cell: reserved

.subckt reserved a gnd_1
Xload a GND_2 two
Xshort GND_2 gnd_1 two
.ends reserved
