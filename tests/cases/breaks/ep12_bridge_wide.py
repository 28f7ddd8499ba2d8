# ep12_bridge_wide: ep12_bridge with a second pull-down, seven fingers in all

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {}


# As in ep12_bridge, M's fingers must stay side by side, so the loop Y, Z
# takes a chain of its own and the least is one break above the Euler bound.
@h.module
class ep12_bridge_wide:
    X = h.Input()
    M = h.Input()
    Y = h.Input()
    Z = h.Input()
    A = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    B = h.Signal()
    C = h.Signal()

    up_x = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=A, g=X, s=VDD, b=VPB)
    up_m = PMOS_1p8V_HIGH(MosParams(w=2.00, l=0.15))(d=B, g=M, s=A, b=VPB)
    up_y = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=C, g=Y, s=B, b=VPB)
    up_z = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=B, g=Z, s=C, b=VPB)
    down_x = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=A, g=X, s=VSS, b=VNB)
    down_m = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=A, g=M, s=VSS, b=VNB)
