# ep12_inv_3u: inverter on an uneven fold

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "!A"}


# Neither width splits into equal fingers on the 0.005 um grid: p 0.87/0.865/0.865, n 0.685/0.685/0.68
@h.module
class ep12_inv_3u:
    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()

    up = PMOS_1p8V_HIGH(MosParams(w=2.60, l=0.15))(d=Y, g=A, s=VDD, b=VPB)
    down = NMOS_1p8V_STD(MosParams(w=2.05, l=0.15))(d=Y, g=A, s=VSS, b=VNB)
