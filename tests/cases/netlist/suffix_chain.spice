* SPICE netlist written by epstick.netlist
* Top cell: suffix_chain

.subckt suffix_chain a A_3 b
Xfirst a A_3 two
Xsecond A_2 a_1 two
Xthird b A_3 two
.ends suffix_chain
