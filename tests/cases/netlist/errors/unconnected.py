# unconnected: an instance with a port left open

import hdl21 as h
from hdl21.external_module import ExternalModule

TWO = ExternalModule(name="two", port_list=[h.Inout(name="p"), h.Inout(name="n")])


@h.module
class unconnected:
    a = h.Inout()
    load = TWO()(p=a)


CELL = unconnected
ERROR = "Missing connection to Port `n`"
