* SPICE netlist written by epstick.netlist
* Top cell: suffix_elements

.subckt suffix_elements a b
Xm a b two
XM_2 b a two
XM_1 a a two
Mm_1 a b a a nch w=1
.ends suffix_elements
