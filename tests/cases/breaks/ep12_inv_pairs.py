# ep12_inv_pairs: Y = !A, written as two equal parallel pairs

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!A"}


# The two pull-ups, and the two pull-downs, are alike in gate, nets and
# width, so the search places each pair in one order only
@h.module
class ep12_inv_pairs:
    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()

    up_0 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A, s=VDD, b=VPB)
    up_1 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A, s=VDD, b=VPB)
    down_0 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A, s=VSS, b=VNB)
    down_1 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A, s=VSS, b=VNB)
