# suffix_cells: two variants of mos, and a cell named mos_1 placed after them

import hdl21 as h
from hdl21.external_module import ExternalModule


@h.paramclass
class DeviceParams:
    w = h.Param(dtype=float, desc="gate width in um")


NFET = ExternalModule(name="sky130_fd_pr__nfet_01v8",
                      port_list=[h.Inout(name=name) for name in ("d", "g", "s", "b")],
                      paramtype=DeviceParams)


@h.paramclass
class MosParams:
    w = h.Param(dtype=float, desc="gate width in um")


@h.generator
def mos(params: MosParams) -> h.Module:
    @h.module
    class mos:
        d = h.Inout()
        g = h.Inout()
        s = h.Inout()
        b = h.Inout()

    mos.add(NFET(DeviceParams(w=params.w))(d=mos.d, g=mos.g, s=mos.s, b=mos.b), name="0")
    return mos


@h.module
class mos_1:
    d = h.Inout()
    s = h.Inout()
    short = NFET(DeviceParams(w=0.42))(d=d, g=d, s=s, b=s)


@h.module
class suffix_cells:
    a = h.Inout()
    y = h.Inout()
    vss = h.Inout()
    narrow = mos(w=0.5)(d=y, g=a, s=vss, b=vss)
    wide = mos(w=1.0)(d=y, g=a, s=vss, b=vss)
    diode = mos_1(d=y, s=vss)


CELL = suffix_cells
