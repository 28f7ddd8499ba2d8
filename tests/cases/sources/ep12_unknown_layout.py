# ep12_unknown_layout: a layout kind that epstick does not draw

import hdl21 as h

LAYOUT = "nokit_tap"


@h.module
class ep12_unknown_layout:
    VDD = h.Inout()
    VSS = h.Inout()
