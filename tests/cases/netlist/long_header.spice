* SPICE netlist written by epstick.netlist
* Top cell: ep12_longlonglonglonglonglonglonglonglonglonglonglonglonglonglonglong

.subckt ep12_longlonglonglonglonglonglonglonglonglonglonglonglonglonglonglong
+ port0 port1 port2 port3 port4 port5 port6 port7 port8 port9 port10 port11
+ port12 port13
.ends ep12_longlonglonglonglonglonglonglonglonglonglonglonglonglonglonglong
