# ep12_o22ai_1: Y = !((A1 | A2) & (B1 | B2))

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!((A1|A2)&(B1|B2))"}


@h.module
class ep12_o22ai_1:
    A1 = h.Input()
    A2 = h.Input()
    B1 = h.Input()
    B2 = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    stack_a = h.Signal()
    stack_b = h.Signal()
    pull_down = h.Signal()

    up_a1 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=stack_a, g=A1, s=VDD, b=VPB)
    up_a2 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A2, s=stack_a, b=VPB)
    up_b1 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=stack_b, g=B1, s=VDD, b=VPB)
    up_b2 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=B2, s=stack_b, b=VPB)
    down_a1 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A1, s=pull_down, b=VNB)
    down_a2 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A2, s=pull_down, b=VNB)
    down_b1 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=pull_down, g=B1, s=VSS, b=VNB)
    down_b2 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=pull_down, g=B2, s=VSS, b=VNB)
