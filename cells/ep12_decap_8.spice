* SPICE netlist written by epstick.netlist
* Top cell: ep12_decap_8

.subckt ep12_decap_8 VDD VSS VPB VNB
Xhold_down VSS VDD VSS VNB sky130_fd_pr__nfet_01v8 w=1 l=2.89 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xhold_up VDD VSS VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1.24 l=2.89 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
.ends ep12_decap_8
