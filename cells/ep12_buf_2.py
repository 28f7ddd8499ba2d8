# ep12_buf_2: buffer, two stages

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"X": "A"}


# The output stage is twice the _1 drive, folded into two fingers a row
@h.module
class ep12_buf_2:
    A = h.Input()
    X = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    inner = h.Signal()

    first_up = PMOS_1p8V_HIGH(MosParams(w=0.64, l=0.15))(d=inner, g=A, s=VDD, b=VPB)
    first_down = NMOS_1p8V_STD(MosParams(w=0.42, l=0.15))(d=inner, g=A, s=VSS, b=VNB)
    out_up = PMOS_1p8V_HIGH(MosParams(w=2.00, l=0.15))(d=X, g=inner, s=VDD, b=VPB)
    out_down = NMOS_1p8V_STD(MosParams(w=1.30, l=0.15))(d=X, g=inner, s=VSS, b=VNB)
