* ep12_a21oi_1 A1 to Y at tt_025C_1v80, slew 53 ps, load 9.5 fF
.lib <combined>/sky130.lib.spice tt
.include <netlist>
.option gmin=1e-15
.temp 25

* Table point and edge times
.param vdd=1.8 slew=53p load=9.5f
.param ramp={slew/0.6} step={min(slew/20, 5p)}

* The edges are 2.581 ns apart (2 ns + 50 ns/pF of load + two slews) because
* pull_up decays slowly after A1 rises. A 2 ns gap reads 1.3% less fall energy.
.param settle=2.581n t1=0.1n t2={t1+ramp+settle} tstop={t2+ramp+settle}

* Cell with VPB on VDD and VNB on VSS
xdut a1 a2 b1 y vdd 0 vdd 0 ep12_a21oi_1
vsupply vdd 0 {vdd}

* A1 rises then falls with A2 high and B1 low
va1 a1 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
va2 a2 0 {vdd}
vb1 b1 0 0
cload y 0 {load}

.tran {step} {tstop} 0 {step}

* Delays and transitions
.meas tran cell_fall trig v(a1) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran cell_rise trig v(a1) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_transition trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran rise_transition trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1

* Supply energy of each edge in pJ, less the load's own on the rising one
.meas tran fall_charge integ i(vsupply) from={t1} to={t2}
.meas tran rise_charge integ i(vsupply) from={t2} to={tstop}
.meas tran fall_power param='-fall_charge*vdd*1e12'
.meas tran rise_power param='(-rise_charge*vdd - load*vdd*vdd)*1e12'
.end
