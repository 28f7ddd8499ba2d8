# ep12_fill_1: one-site filler

import hdl21 as h

LAYOUT = "fill_1"


@h.module
class ep12_fill_1:
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
