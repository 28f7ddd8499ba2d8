* SPICE netlist written by epstick.netlist
* Top cell: case_names

.subckt case_names a A_1
Xm a A_1 two
XM_1 A_1 a_1_1 two
.ends case_names
