* ep12_tie operating point at full supply
{models}
.include {netlist}

xdut hi lo vdd vss vdd vss ep12_tie
vvdd vdd 0 {vdd}
vvss vss 0 0

.op
.control
run
print v(lo) v(hi) v(xdut.hold)
.endc
.end
