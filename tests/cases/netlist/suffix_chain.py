# suffix_chain: a repeated net whose first two suffixes are declared later, in
# other cases

import hdl21 as h
from hdl21.external_module import ExternalModule

TWO = ExternalModule(name="two", port_list=[h.Inout(name="p"), h.Inout(name="n")])


@h.module
class suffix_chain:
    a = h.Inout()
    A = h.Inout()
    b = h.Inout()
    A_2 = h.Signal()
    a_1 = h.Signal()
    first = TWO()(p=a, n=A)
    second = TWO()(p=A_2, n=a_1)
    third = TWO()(p=b, n=A)


CELL = suffix_chain
