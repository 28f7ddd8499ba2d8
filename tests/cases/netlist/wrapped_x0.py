# wrapped_x0: the wrapped X0 line of "Argon: Schematics", section Line wrapping

import hdl21 as h
from hdl21.external_module import ExternalModule


@h.paramclass
class DeviceParams:
    l = h.Param(dtype=float, desc="gate length in um")
    w = h.Param(dtype=float, desc="gate width in um")
    nf = h.Param(dtype=int, desc="fingers")
    ad = h.Param(dtype=float, desc="drain area")
    sa = h.Param(dtype=float, desc="gate to diffusion edge")
    pd = h.Param(dtype=float, desc="drain perimeter")
    ps = h.Param(dtype=float, desc="source perimeter")


NFET = ExternalModule(name="sky130_fd_pr__nfet_01v8",
                      port_list=[h.Inout(name=name) for name in ("d", "g", "s", "b")],
                      paramtype=DeviceParams)


@h.module
class wrapped:
    d = h.Inout()
    g = h.Inout()
    s = h.Inout()
    b = h.Inout()


wrapped.add(NFET(DeviceParams(l=0.15, w=1.0, nf=2, ad=0.29, sa=0.29, pd=2.58, ps=2.58))(
    d=wrapped.d, g=wrapped.g, s=wrapped.s, b=wrapped.b), name="0")

CELL = wrapped
