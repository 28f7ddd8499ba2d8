* SPICE netlist written by epstick.netlist
* Top cell: ep12_sdfbbp_1

.subckt ep12_sdfbbp_1 D SCD SCE CLK SET_B RESET_B Q Q_N VDD VSS VPB VNB
Xclkn_up clkn CLK VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xclkn_down clkn CLK VSS VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xclkp_up clkp clkn VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xclkp_down clkp clkn VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xsce_n_up sce_n SCE VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xsce_n_down sce_n SCE VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xdn_up_d dn D d_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xdn_up_sce d_up SCE VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xdn_down_d dn D d_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xdn_down_sce d_down sce_n VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
Xdn_up_scd scd_up SCD VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
Xdn_up_sce_n dn sce_n scd_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
Xdn_down_scd scd_down SCD VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
Xdn_down_sce_n dn SCE scd_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
Xtg_d_up m clkp dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xtg_d_down m clkn dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xmn_up_m mn m VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xmn_up_s mn SET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xmn_down_m mn m mn_down VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xmn_down_s mn_down SET_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xmf_up_mn mf mn VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1.24 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xmf_up_r mf RESET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1.24 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xmf_down_mn mf mn mf_down VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xmf_down_r mf_down RESET_B VSS VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xtg_mf_up m clkn mf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xtg_mf_down m clkp mf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xtg_s_up s clkn mf VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xtg_s_down s clkp mf VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xsn_up_s sn s VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xsn_up_set sn SET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xsn_down_s sn s sn_down VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xsn_down_set sn_down SET_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
Xsf_up_sn sf sn VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xsf_up_r sf RESET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xsf_down_sn sf sn sf_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
Xsf_down_r sf_down RESET_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
Xtg_sf_up s clkp sf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xtg_sf_down s clkn sf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xq_up Q s VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0 sd=0
+ mult=1 m=1
Xq_down Q s VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0 sb=0 sd=0
+ mult=1 m=1
Xq_n_up Q_N sn VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
Xq_n_down Q_N sn VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 sa=0 sb=0
+ sd=0 mult=1 m=1
.ends ep12_sdfbbp_1
