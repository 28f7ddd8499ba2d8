# ep12_tap: well tap

import hdl21 as h

LAYOUT = "tap"


# The taps join the nwell to VDD and the substrate to VSS, so the cell has no
# separate VPB and VNB.
@h.module
class ep12_tap:
    VDD = h.Inout()
    VSS = h.Inout()
