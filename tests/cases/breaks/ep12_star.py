# ep12_star: three pull-ups from VDD to three nets, a graph with four odd vertices

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {}


# No single trail covers the pull-up graph, so every order breaks at least once
@h.module
class ep12_star:
    A = h.Input()
    B = h.Input()
    C = h.Input()
    X = h.Output()
    Y = h.Output()
    Z = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()

    up_a = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=X, g=A, s=VDD, b=VPB)
    up_b = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=B, s=VDD, b=VPB)
    up_c = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Z, g=C, s=VDD, b=VPB)
    down_a = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=X, g=A, s=VSS, b=VNB)
    down_b = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=B, s=VSS, b=VNB)
    down_c = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Z, g=C, s=VSS, b=VNB)
