* SPICE netlist written by epstick.netlist
* Top cell: ep12_tie

.subckt ep12_tie HI LO VDD VSS VPB VNB
Xhold_up hold hold VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xlow_down LO hold VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xhigh_up HI LO VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
.ends ep12_tie
