# ep12_supply_first: supplies ahead of a signal

import hdl21 as h

LAYOUT = "fill_1"


@h.module
class ep12_supply_first:
    VDD = h.Inout()
    A = h.Input()
    VSS = h.Inout()
