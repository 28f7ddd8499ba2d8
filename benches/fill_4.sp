* ep12_fill_4 supply current: the filler holds no device
xdut vdd vss vdd vss ep12_fill_4
vsupply vdd 0 {vdd}
vground vss 0 0

.control
op
let supply_fa = abs(i(vsupply)) * 1e15
echo "supply_fa = $&supply_fa"
.endc
.end
