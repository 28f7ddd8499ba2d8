* SPICE netlist written by epstick.netlist
* Top cell: ep12_buf_2

.subckt ep12_buf_2 A X VDD VSS VPB VNB
Xfirst_up inner A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xfirst_down inner A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xout_up X inner VDD VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xout_down X inner VSS VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
.ends ep12_buf_2
