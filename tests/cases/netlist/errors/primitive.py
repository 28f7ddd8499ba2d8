# primitive: a generic Hdl21 transistor that no PDK has compiled

import hdl21 as h


@h.module
class primitive:
    d = h.Inout()
    g = h.Inout()
    s = h.Inout()
    device = h.Nmos()(d=d, g=g, s=s, b=s)


CELL = primitive
ERROR = "compile primitives"
