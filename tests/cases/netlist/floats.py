# floats: the float examples of "Argon: Schematics", section Parameters

import hdl21 as h
from hdl21.external_module import ExternalModule


@h.paramclass
class ValueParams:
    small = h.Param(dtype=float, desc="0.15")
    thousand = h.Param(dtype=float, desc="1000")
    tenth_milli = h.Param(dtype=float, desc="0.0001")
    pico = h.Param(dtype=float, desc="1e-12")
    mega = h.Param(dtype=float, desc="1e6")
    count = h.Param(dtype=int, desc="an Int")


BOX = ExternalModule(name="box", port_list=[h.Inout(name="p"), h.Inout(name="n")],
                     paramtype=ValueParams)


@h.module
class floats:
    p = h.Inout()
    n = h.Inout()
    values = BOX(ValueParams(small=0.15, thousand=1000.0, tenth_milli=0.0001,
                             pico=0.000000000001, mega=1000000.0, count=12))(p=p, n=n)


CELL = floats
