# ep12_tgmux2_1: Y = S ? A1 : A0 through transmission gates

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "(A1&S)|(A0&!S)"}


# Each gate's p and n fingers join the same two nets, so a gate can take one
# cut column with its p half on S and its n half on select_n, or the reverse
@h.module
class ep12_tgmux2_1:
    A0 = h.Input()
    A1 = h.Input()
    S = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    select_n = h.Signal()

    inv_up = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=select_n, g=S, s=VDD, b=VPB)
    inv_down = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=select_n, g=S, s=VSS, b=VNB)
    pass_up_0 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=S, s=A0, b=VPB)
    pass_down_0 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=select_n, s=A0, b=VNB)
    pass_up_1 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=select_n, s=A1, b=VPB)
    pass_down_1 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=S, s=A1, b=VNB)
