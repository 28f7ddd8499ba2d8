* ep12_dfbbp_1 setup of D rising to CLK at tt_025C_1v80, D and CLK slews 10 ps
.lib <combined>/sky130.lib.spice tt
.include <netlist>
.option gmin=1e-15
.temp 25

* Offset of CLK's 50% point after D's, set for each run
.param offset=<offset>

* Table point and edge times
.param vdd=1.8 d_slew=10p clk_slew=10p load=0.5f
.param d_ramp={d_slew/0.6} clk_ramp={clk_slew/0.6} step={min(min(d_slew, clk_slew)/20, 5p)}
.param tstore=0.3n tclose=0.8n tclk=3n tstop=5n

* Cell with SET_B and RESET_B released, VPB on VDD and VNB on VSS
xdut d clk vdd vdd q q_n vdd 0 vdd 0 ep12_dfbbp_1
vsupply vdd 0 {vdd}
cq q 0 {load}
cq_n q_n 0 {load}

* Store 0 on a first clock pulse, then race D against the second rising edge
vclk clk 0 pwl(0 0 {tstore-clk_ramp/2} 0 {tstore+clk_ramp/2} {vdd}
+ {tclose-clk_ramp/2} {vdd} {tclose+clk_ramp/2} 0 {tclk-clk_ramp/2} 0 {tclk+clk_ramp/2} {vdd})
vd d 0 pwl(0 0 {tclk-offset-d_ramp/2} 0 {tclk-offset+d_ramp/2} {vdd})

.tran {step} {tstop} 0 {step}

* Stored value before the race
.meas tran q_before find v(q) at={tclk-clk_ramp/2}
.meas tran q_n_before find v(q_n) at={tclk-clk_ramp/2}

* End levels and delays from CLK. The ends are read 1 ps early because a
* find at the stop time itself can fail as out of interval.
.meas tran q_end find v(q) at={tstop-1p}
.meas tran q_n_end find v(q_n) at={tstop-1p}
.meas tran q_delay trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=last
.meas tran q_n_delay trig v(clk) val={vdd/2} rise=2 targ v(q_n) val={vdd/2} fall=last
.end
