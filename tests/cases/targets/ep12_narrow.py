# ep12_narrow: an inverter whose pull-down is narrower than the smallest finger

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!A"}


@h.module
class ep12_narrow:
    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()

    pull_up = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A, s=VDD, b=VPB)
    pull_down = NMOS_1p8V_STD(MosParams(w=0.30, l=0.15))(d=Y, g=A, s=VSS, b=VNB)
