* SPICE netlist written by epstick.netlist
* Top cell: floats

.subckt floats p n
Xvalues p n box small=0.15 thousand=1000 tenth_milli=0.0001 pico=1e-12 mega=1e6
+ count=12
.ends floats
