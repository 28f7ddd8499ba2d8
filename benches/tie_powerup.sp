* ep12_tie power-up: supply ramp, LO peak and settled levels
{models}
.include {netlist}

xdut hi lo vdd vss vpb vnb ep12_tie
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vvnb vnb 0 0
evpb vpb 0 vdd 0 1
chi hi 0 2f
clo lo 0 2f

.tran 5n {stop}
.meas tran lo_peak max v(lo) from=0 to={stop}
.meas tran lo_end find v(lo) at={stop}
.meas tran hi_end find v(hi) at={stop}
.meas tran hold_end find v(xdut.hold) at={stop}
.end
