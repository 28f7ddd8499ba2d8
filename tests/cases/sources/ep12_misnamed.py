# ep12_misnamed: the module's name differs from the file's

import hdl21 as h

LAYOUT = "fill_1"


@h.module
class ep12_other:
    VDD = h.Inout()
    VSS = h.Inout()
