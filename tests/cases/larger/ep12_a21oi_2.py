# ep12_a21oi_2: Y = !((A1 & A2) | B1), twice the _1 drive

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!((A1&A2)|B1)"}


# Each device folds in two. Held to neighbouring columns, the n row's pairs
# A1 (VSS, pull_down), A2 (pull_down, Y) and B1 (Y, VSS) have no common outer
# net and need a break; free fingers reach none, at the kit's seven sites.
@h.module
class ep12_a21oi_2:
    A1 = h.Input()
    A2 = h.Input()
    B1 = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    pull_up = h.Signal()
    pull_down = h.Signal()

    up_a1 = PMOS_1p8V_HIGH(MosParams(w=2.00, l=0.15))(d=pull_up, g=A1, s=VDD, b=VPB)
    up_a2 = PMOS_1p8V_HIGH(MosParams(w=2.00, l=0.15))(d=pull_up, g=A2, s=VDD, b=VPB)
    up_b1 = PMOS_1p8V_HIGH(MosParams(w=2.00, l=0.15))(d=Y, g=B1, s=pull_up, b=VPB)
    down_a1 = NMOS_1p8V_STD(MosParams(w=1.30, l=0.15))(d=pull_down, g=A1, s=VSS, b=VNB)
    down_a2 = NMOS_1p8V_STD(MosParams(w=1.30, l=0.15))(d=Y, g=A2, s=pull_down, b=VNB)
    down_b1 = NMOS_1p8V_STD(MosParams(w=1.30, l=0.15))(d=Y, g=B1, s=VSS, b=VNB)
