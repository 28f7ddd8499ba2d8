# device_inv: the inverter built from devices in "Argon: Schematics", section Placement and routes

import hdl21 as h
from hdl21.external_module import ExternalModule
from vlsirtools.spicetype import SpiceType


@h.paramclass
class MosParams:
    w = h.Param(dtype=float, desc="gate width in um")
    l = h.Param(dtype=float, desc="gate length in um")


def mos_device(model):
    ports = [h.Inout(name=name) for name in ("d", "g", "s", "b")]
    return ExternalModule(name=model, port_list=ports, paramtype=MosParams,
                          spicetype=SpiceType.MOS)


PCH = mos_device("pch")
NCH = mos_device("nch")


def device_inv(pw, nw):
    @h.module
    class device_inv:
        a = h.Inout()
        out = h.Inout()
        vdd = h.Inout()
        vss = h.Inout()
        mp = PCH(MosParams(w=pw, l=0.15))(d=out, g=a, s=vdd, b=vdd)
        mn = NCH(MosParams(w=nw, l=0.15))(d=out, g=a, s=vss, b=vss)

    return device_inv


CELL = device_inv(2.0, 1.0)
