# ep12_crossed: two outputs that swap sides between the rows, which li1 alone cannot wire

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!A", "Z": "!B", "W": "!(A&B)"}


@h.module
class ep12_crossed:
    A = h.Input()
    B = h.Input()
    Y = h.Output()
    Z = h.Output()
    W = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()

    up_a = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=W, g=A, s=Y, b=VPB)
    up_b = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=W, g=B, s=Z, b=VPB)
    down_a = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=W, g=A, s=Z, b=VNB)
    down_b = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=W, g=B, s=Y, b=VNB)
