# line_limits: element lines of exactly 80 and 81 columns, and a token over 80

import hdl21 as h
from hdl21.external_module import ExternalModule

TWO = ExternalModule(name="two", port_list=[h.Inout(name="p"), h.Inout(name="n")])

# Each model name fills its line to the column given
AT_80 = ExternalModule(name="m" * 71, port_list=[h.Inout(name="p"), h.Inout(name="n")])
AT_81 = ExternalModule(name="m" * 72, port_list=[h.Inout(name="p"), h.Inout(name="n")])
LONG = ExternalModule(name="k" * 81, port_list=[h.Inout(name="p"), h.Inout(name="n")])


@h.module
class line_limits:
    a = h.Inout()
    b = h.Inout()
    x80 = AT_80()(p=a, n=b)
    x81 = AT_81()(p=a, n=b)
    long = LONG()(p=a, n=b)


CELL = line_limits
