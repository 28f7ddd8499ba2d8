* ep12_dfbbp_1 setup scan: D rises before CLK at each listed offset
{models}
.include {netlist}
xdut d clk set_b reset_b q q_n vdd vss vpb vnb ep12_dfbbp_1
vvdd vdd 0 {vdd}
vvpb vpb 0 {vdd}
vvss vss 0 0
vvnb vnb 0 0
vset set_b 0 {vdd}
vres reset_b 0 {vdd}
vd d 0 pwl(0 0 1 0)
vclk clk 0 pwl(0 0 {clock_start} 0 {clock_end} {vdd})
cq q 0 0.5f
cqn q_n 0 0.5f

* Q low and the master open on D low, set by hand
.ic v(xdut.m)=0 v(xdut.mn)={vdd} v(xdut.mf)=0 v(xdut.s)={vdd} v(xdut.sn)=0 v(xdut.sf)={vdd}
+ v(xdut.clkn)={vdd} v(xdut.clkp)=0

.control
set noaskquit
let count = 0
foreach start {starts}
  let ends = $start + {ramp}
  alter @vd[pwl] = [ 0 0 $start 0 $&ends {vdd} ]
  tran {step} {stop}
  meas tran qend find v(q) at={read}
  meas tran qnend find v(q_n) at={read}
  let tq = -1
  let tqn = -1
  if qend gt {half} and qnend lt {half}
    meas tran rq when v(q)={half} rise=last
    meas tran fqn when v(q_n)={half} fall=last
    let tq = rq
    let tqn = fqn
  end
  echo "scan$&count = $start $&qend $&qnend $&tq $&tqn"
  destroy all
  let count = count + 1
end
quit
.endc
.end
