* SPICE netlist written by epstick.netlist
* Top cell: device_inv

.subckt device_inv a out vdd vss
Mmp out a vdd vdd pch w=2 l=0.15
Mmn out a vss vss nch w=1 l=0.15
.ends device_inv
