* SPICE netlist written by epstick.netlist
* Top cell: suffix_cells

.subckt mos d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=0.5
.ends mos

.subckt mos_2 d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=1
.ends mos_2

.subckt mos_1 d s
Xshort d d s s sky130_fd_pr__nfet_01v8 w=0.42
.ends mos_1

.subckt suffix_cells a y vss
Xnarrow y a vss vss mos
Xwide y a vss vss mos_2
Xdiode y vss mos_1
.ends suffix_cells
