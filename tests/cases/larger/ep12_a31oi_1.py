# ep12_a31oi_1: Y = !((A1 & A2 & A3) | B1)

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!((A1&A2&A3)|B1)"}


@h.module
class ep12_a31oi_1:
    A1 = h.Input()
    A2 = h.Input()
    A3 = h.Input()
    B1 = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    pull_up = h.Signal()
    stack_a1 = h.Signal()
    stack_a2 = h.Signal()

    up_a1 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=pull_up, g=A1, s=VDD, b=VPB)
    up_a2 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=pull_up, g=A2, s=VDD, b=VPB)
    up_a3 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=pull_up, g=A3, s=VDD, b=VPB)
    up_b1 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=B1, s=pull_up, b=VPB)
    down_a1 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=stack_a1, g=A1, s=VSS, b=VNB)
    down_a2 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=stack_a2, g=A2, s=stack_a1, b=VNB)
    down_a3 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A3, s=stack_a2, b=VNB)
    down_b1 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=B1, s=VSS, b=VNB)
