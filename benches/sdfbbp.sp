* ep12_sdfbbp_1 schematic bench: capture from D and SCD, hold, set, reset and both release orders
{models}
.include {netlist}

xdut d scd sce clk set_b reset_b q q_n vdd vss vdd vss ep12_sdfbbp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 pwl({d})
vscd scd 0 pwl({scd})
vsce sce 0 pwl({sce})
vclk clk 0 pwl({clk})
vset set_b 0 pwl({set_b})
vreset reset_b 0 pwl({reset_b})
cq q 0 {load}
cqn q_n 0 {load}

.tran {step} {stop} 0 {step}
{measures}
.end
