* ep12_diode_2 reverse leakage at VDD and junction size against sky130_fd_sc_hd__diode_2
xdut cathode vdd vss vdd vss ep12_diode_2
xkit kit_cathode vss vss vdd vdd sky130_fd_sc_hd__diode_2
vcathode cathode 0 dc {vdd} ac 1
vkit kit_cathode 0 dc {vdd} ac 1
vsupply vdd 0 {vdd}
vground vss 0 0

.control
op
let leak_pa = abs(i(vcathode)) * 1e12
let kit_leak_pa = abs(i(vkit)) * 1e12
echo "leak_pa = $&leak_pa"
echo "kit_leak_pa = $&kit_leak_pa"

* Capacitance at VDD and at 0 V: wiring does not change with bias, so the
* difference belongs to the junction alone
ac lin 1 10meg 10meg
let cap_ff = abs(imag(i(vcathode))) / (2 * pi * 1e7) * 1e15
let kit_cap_ff = abs(imag(i(vkit))) / (2 * pi * 1e7) * 1e15
alter vcathode dc = 0
alter vkit dc = 0
ac lin 1 10meg 10meg
let swing_ff = abs(imag(i(vcathode))) / (2 * pi * 1e7) * 1e15 - ac1.cap_ff
let kit_swing_ff = abs(imag(i(vkit))) / (2 * pi * 1e7) * 1e15 - ac1.kit_cap_ff
let junction_ratio = swing_ff / kit_swing_ff
let leak_per_junction_ratio = (op1.leak_pa / swing_ff) / (op1.kit_leak_pa / kit_swing_ff)
echo "cap_ff = $&ac1.cap_ff"
echo "kit_cap_ff = $&ac1.kit_cap_ff"
echo "swing_ff = $&swing_ff"
echo "kit_swing_ff = $&kit_swing_ff"
echo "junction_ratio = $&junction_ratio"
echo "leak_per_junction_ratio = $&leak_per_junction_ratio"
.endc
.end
