# ep12_slice: poly contacts on both channel tracks and a cut column between them

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {}

# The middle column carries B in the p row and C in the n row, so its poly is
# cut in the channel; its neighbours share gates A and D.
COLUMNS = [("up_a", "down_a"), ("up_b", "down_c"), ("up_d", "down_d")]


@h.module
class ep12_slice:
    A = h.Input()
    B = h.Input()
    C = h.Input()
    D = h.Input()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    upper = h.Signal()
    lower = h.Signal()
    middle = h.Signal()

    up_a = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=upper, g=A, s=VDD, b=VPB)
    up_b = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=middle, g=B, s=upper, b=VPB)
    up_d = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=VDD, g=D, s=middle, b=VPB)
    down_a = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=lower, g=A, s=VSS, b=VNB)
    down_c = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=middle, g=C, s=lower, b=VNB)
    down_d = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=VSS, g=D, s=middle, b=VNB)
