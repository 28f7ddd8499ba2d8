# ep12_chain_swapped: the same series chain with its devices declared in the other order

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {}


@h.module
class ep12_chain_swapped:
    A = h.Input()
    B = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    node = h.Signal()

    down_b = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=B, s=node, b=VNB)
    down_a = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=node, g=A, s=VSS, b=VNB)
    up_b = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=B, s=VDD, b=VPB)
    up_a = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A, s=VDD, b=VPB)
