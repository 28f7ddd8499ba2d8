* SPICE netlist written by epstick.netlist
* Top cell: wrapped

.subckt wrapped d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=2 ad=0.29 sa=0.29 pd=2.58
+ ps=2.58
.ends wrapped
