* SPICE netlist written by epstick.netlist
* Top cell: ep12_a21oi_1

.subckt ep12_a21oi_1 A1 A2 B1 Y VDD VSS VPB VNB
Xup_a1 pull_up A1 VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xup_a2 pull_up A2 VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xup_b1 Y B1 pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xdown_a1 pull_down A1 VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xdown_a2 Y A2 pull_down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xdown_b1 Y B1 VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0 sb=0 sd=0
+ mult=1 m=1
.ends ep12_a21oi_1
