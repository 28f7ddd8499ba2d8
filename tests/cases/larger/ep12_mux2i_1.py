# ep12_mux2i_1: Y = !(S ? A1 : A0)

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!((A1&S)|(A0&!S))"}


# Each data input has one stack a row, which conducts only while S selects it
@h.module
class ep12_mux2i_1:
    A0 = h.Input()
    A1 = h.Input()
    S = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    select_n = h.Signal()
    up_0 = h.Signal()
    up_1 = h.Signal()
    down_0 = h.Signal()
    down_1 = h.Signal()

    inv_up = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=select_n, g=S, s=VDD, b=VPB)
    inv_down = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=select_n, g=S, s=VSS, b=VNB)
    up_s = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=up_0, g=S, s=VDD, b=VPB)
    up_a0 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A0, s=up_0, b=VPB)
    up_sn = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=up_1, g=select_n, s=VDD, b=VPB)
    up_a1 = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A1, s=up_1, b=VPB)
    down_sn = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=down_0, g=select_n, s=VSS, b=VNB)
    down_a0 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A0, s=down_0, b=VNB)
    down_s = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=down_1, g=S, s=VSS, b=VNB)
    down_a1 = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A1, s=down_1, b=VNB)
