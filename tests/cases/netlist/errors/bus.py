# bus: a port of four bits, which the writer does not expand

import hdl21 as h


@h.module
class bus:
    data = h.Inout(width=4)


CELL = bus
ERROR = "bus of 4"
