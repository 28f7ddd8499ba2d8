* SPICE netlist written by epstick.netlist
* Top cell: case_names

.subckt case_names a A_2
Xm a A_2 two
XM_1 A_2 a_1 two
.ends case_names
