# case_names: nets and instances whose names differ only in case; A skips A_1,
# which a_1 declares

import hdl21 as h
from hdl21.external_module import ExternalModule

TWO = ExternalModule(name="two", port_list=[h.Inout(name="p"), h.Inout(name="n")])


@h.module
class case_names:
    a = h.Inout()
    A = h.Inout()
    a_1 = h.Signal()
    m = TWO()(p=a, n=A)
    M = TWO()(p=A, n=a_1)


CELL = case_names
