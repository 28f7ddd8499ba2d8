# suffix_elements: an instance whose first suffix names a later instance, and a
# device of another letter that shares its name

import hdl21 as h
from hdl21.external_module import ExternalModule
from vlsirtools.spicetype import SpiceType

TWO = ExternalModule(name="two", port_list=[h.Inout(name="p"), h.Inout(name="n")])


@h.paramclass
class MosParams:
    w = h.Param(dtype=float, desc="gate width in um")


NCH = ExternalModule(name="nch", port_list=[h.Inout(name=name) for name in ("d", "g", "s", "b")],
                     paramtype=MosParams, spicetype=SpiceType.MOS)


@h.module
class suffix_elements:
    a = h.Inout()
    b = h.Inout()
    m = TWO()(p=a, n=b)
    M = TWO()(p=b, n=a)
    M_1 = TWO()(p=a, n=a)
    m_1 = NCH(MosParams(w=1.0))(d=a, g=b, s=a, b=a)


CELL = suffix_elements
