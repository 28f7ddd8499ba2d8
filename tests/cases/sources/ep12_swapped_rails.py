# ep12_swapped_rails: VSS declared ahead of VDD

import hdl21 as h

LAYOUT = "fill_1"


@h.module
class ep12_swapped_rails:
    VSS = h.Inout()
    VDD = h.Inout()
