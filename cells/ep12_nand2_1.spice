* SPICE netlist written by epstick.netlist
* Top cell: ep12_nand2_1

.subckt ep12_nand2_1 A B Y VDD VSS VPB VNB
Xup_a Y A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0 sd=0
+ mult=1 m=1
Xup_b Y B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0 sd=0
+ mult=1 m=1
Xdown_a Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0 sb=0 sd=0
+ mult=1 m=1
Xdown_b stack B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
.ends ep12_nand2_1
