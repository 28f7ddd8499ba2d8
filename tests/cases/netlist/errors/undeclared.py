# undeclared: an instance wired to a signal that its module does not declare

import hdl21 as h
from hdl21.external_module import ExternalModule

TWO = ExternalModule(name="two", port_list=[h.Inout(name="p"), h.Inout(name="n")])
STRAY = h.Signal(name="stray")


@h.module
class undeclared:
    a = h.Inout()
    load = TWO()(p=a, n=STRAY)


CELL = undeclared
ERROR = "stray"
