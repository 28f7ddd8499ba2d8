# Larger cells built from tests/cases/larger, apart from the library

kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100

[library]
cells = ["ep12_nand4_1", "ep12_a31oi_1", "ep12_a22oi_1", "ep12_mux2i_1", "ep12_inv_3u",
         "ep12_o22ai_1", "ep12_tgmux2_1", "ep12_tgxor2_1", "ep12_a21oi_2"]
layout = "build/cases/gds/{cell}.gds"
schematic = "build/cases/spice/{cell}.spice"
lef = ["build/cases/lef/{cell}.lef", "build/cases/lef/ep12_site.lef"]
tap = "ep12_tap"

# The library's own tap, from make cells
[[cell]]
name = "ep12_tap"
layout = "build/gds/ep12_tap.gds"
schematic = "cells/ep12_tap.spice"
lef = ["build/lef/ep12_tap.lef", "build/lef/ep12_site.lef"]
