# reserved: nets named gnd, in any case, take the first free suffix

import hdl21 as h
from hdl21.external_module import ExternalModule

TWO = ExternalModule(name="two", port_list=[h.Inout(name="p"), h.Inout(name="n")])


@h.module
class reserved:
    a = h.Inout()
    gnd = h.Inout()
    GND = h.Signal()
    load = TWO()(p=a, n=GND)
    short = TWO()(p=GND, n=gnd)


CELL = reserved
