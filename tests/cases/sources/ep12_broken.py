# ep12_broken: a source that does not run

import hdl21 as h

LAYOUT = "fill_1"


@h.module
class ep12_broken:
    VDD = h.Inout(
