# ep12_fill_4: four-site filler

import hdl21 as h

LAYOUT = "fill_4"


@h.module
class ep12_fill_4:
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
