# suffix_reserved: a port gnd whose first suffix is a signal declared after it

import hdl21 as h
from hdl21.external_module import ExternalModule

TWO = ExternalModule(name="two", port_list=[h.Inout(name="p"), h.Inout(name="n")])


@h.module
class suffix_reserved:
    gnd = h.Inout()
    x = h.Inout()
    gnd_1 = h.Signal()
    Gnd_2 = h.Signal()
    load = TWO()(p=x, n=gnd_1)
    short = TWO()(p=gnd_1, n=gnd)
    tail = TWO()(p=Gnd_2, n=gnd)


CELL = suffix_reserved
