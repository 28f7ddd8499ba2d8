# inv: the mos and inv cells of "Argon: Schematics", section Netlists

import hdl21 as h
from hdl21.external_module import ExternalModule


@h.paramclass
class DeviceParams:
    l = h.Param(dtype=float, desc="gate length in um")
    w = h.Param(dtype=float, desc="gate width in um")
    nf = h.Param(dtype=int, desc="fingers")


def subckt_device(model):
    ports = [h.Inout(name=name) for name in ("d", "g", "s", "b")]
    return ExternalModule(name=model, port_list=ports, paramtype=DeviceParams)


NFET = subckt_device("sky130_fd_pr__nfet_01v8")
PFET = subckt_device("sky130_fd_pr__pfet_01v8")


@h.paramclass
class MosParams:
    nfet = h.Param(dtype=bool, desc="n-channel")
    w = h.Param(dtype=float, desc="gate width in um")
    nf = h.Param(dtype=int, desc="fingers")


# The device has no binding in the reference, so its instance is named 0
@h.generator
def mos(params: MosParams) -> h.Module:
    @h.module
    class mos:
        d = h.Inout()
        g = h.Inout()
        s = h.Inout()
        b = h.Inout()

    model = NFET if params.nfet else PFET
    device = model(DeviceParams(l=0.15, w=params.w, nf=params.nf))
    mos.add(device(d=mos.d, g=mos.g, s=mos.s, b=mos.b), name="0")
    return mos


def inv(pw, nw, nf):
    @h.module
    class inv:
        a = h.Inout()
        out = h.Inout()
        vdd = h.Inout()
        vss = h.Inout()
        nmos = mos(nfet=True, w=nw, nf=nf)(d=out, g=a, s=vss, b=vss)
        pmos = mos(nfet=False, w=pw, nf=nf)(d=out, g=a, s=vdd, b=vdd)

    return inv


CELL = inv(2.0, 1.0, 2)
