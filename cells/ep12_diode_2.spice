* SPICE netlist written by epstick.netlist
* Top cell: ep12_diode_2

.subckt ep12_diode_2 DIODE VDD VSS VPB VNB
Xjunction VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=3.3 area=0.65
.ends ep12_diode_2
