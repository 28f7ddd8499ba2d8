* ep12_decap_8 decoupling capacitance and leakage against sky130_fd_sc_hd__decap_8
xdut vdd vss vdd vss ep12_decap_8
xkit kvss kvss kvdd kvdd sky130_fd_sc_hd__decap_8
vsupply vdd 0 dc {vdd} ac 1
vground vss 0 0
vkit kvdd 0 dc {vdd} ac 1
vkitground kvss 0 0

.control
op
let leak_nw = -i(vsupply) * v(vdd) * 1e9
let kit_leak_nw = -i(vkit) * v(kvdd) * 1e9
echo "leak_nw = $&leak_nw"
echo "kit_leak_nw = $&kit_leak_nw"
ac lin 1 10meg 10meg
let cap_ff = abs(imag(i(vsupply))) / (2 * pi * 1e7) * 1e15
let kit_cap_ff = abs(imag(i(vkit))) / (2 * pi * 1e7) * 1e15
let cap_ratio = cap_ff / kit_cap_ff
* Leakage under 1 fW is below what the operating point resolves, so it counts as 1 fW
let floor_nw = 1e-6
let leak_counted = op1.leak_nw
let kit_counted = op1.kit_leak_nw
if leak_counted < floor_nw
  let leak_counted = floor_nw
end
if kit_counted < floor_nw
  let kit_counted = floor_nw
end
let leak_per_ff_ratio = (leak_counted / cap_ff) / (kit_counted / kit_cap_ff)
echo "cap_ff = $&cap_ff"
echo "kit_cap_ff = $&kit_cap_ff"
echo "cap_ratio = $&cap_ratio"
echo "leak_per_ff_ratio = $&leak_per_ff_ratio"
.endc
.end
