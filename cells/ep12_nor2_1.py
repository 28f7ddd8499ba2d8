# ep12_nor2_1: two-input nor

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!(A|B)"}


@h.module
class ep12_nor2_1:
    A = h.Input()
    B = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    stack = h.Signal()

    up_a = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=stack, g=A, s=VDD, b=VPB)
    up_b = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=B, s=stack, b=VPB)
    down_a = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A, s=VSS, b=VNB)
    down_b = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=B, s=VSS, b=VNB)
