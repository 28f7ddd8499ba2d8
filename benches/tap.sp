* ep12_tap supply current: the tap holds no device
xdut vdd vss ep12_tap
vsupply vdd 0 {vdd}
vground vss 0 0

.control
op
let supply_fa = abs(i(vsupply)) * 1e15
echo "supply_fa = $&supply_fa"
.endc
.end
