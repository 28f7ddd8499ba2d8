# ep12_nand3_folded: a nand3 whose B pull-up folds in two, seven fingers in all

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!(A & B & C)"}


@h.module
class ep12_nand3_folded:
    A = h.Input()
    B = h.Input()
    C = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    n1 = h.Signal()
    n2 = h.Signal()

    up_a = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A, s=VDD, b=VPB)
    up_b = PMOS_1p8V_HIGH(MosParams(w=2.00, l=0.15))(d=Y, g=B, s=VDD, b=VPB)
    up_c = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=C, s=VDD, b=VPB)
    down_a = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A, s=n1, b=VNB)
    down_b = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=n1, g=B, s=n2, b=VNB)
    down_c = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=n2, g=C, s=VSS, b=VNB)
