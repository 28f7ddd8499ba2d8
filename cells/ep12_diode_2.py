# ep12_diode_2: antenna diode, two sites

import hdl21 as h
from hdl21.external_module import ExternalModule

from epstick.special import diode_size

LAYOUT = "diode_2"
WIDTH, HEIGHT = diode_size(2)


@h.paramclass
class JunctionParams:
    perim = h.Param(dtype=float, desc="junction perimeter in um")
    area = h.Param(dtype=float, desc="junction area in um2")


# The kit's n+ to p-well diode, written as Magic extracts it
PW2ND = ExternalModule(name="sky130_fd_pr__diode_pw2nd_05v5",
                       port_list=[h.Inout(name="p"), h.Inout(name="n")],
                       paramtype=JunctionParams)


@h.module
class ep12_diode_2:
    DIODE = h.Input()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()

    junction = PW2ND(JunctionParams(perim=round(2 * (WIDTH + HEIGHT), 6),
                                    area=round(WIDTH * HEIGHT, 6)))(p=VNB, n=DIODE)
