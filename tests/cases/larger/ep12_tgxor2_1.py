# ep12_tgxor2_1: Y = A ^ B with one transmission gate

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Y": "(A&!B)|(!A&B)"}


# The transmission gate passes A while B is low; while B is high, the pair
# on A drives Y from B and its complement. The gate's p finger is on B and
# its n finger on B's complement, so it can share one cut column.
@h.module
class ep12_tgxor2_1:
    A = h.Input()
    B = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    b_n = h.Signal()

    inv_up = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=b_n, g=B, s=VDD, b=VPB)
    inv_down = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=b_n, g=B, s=VSS, b=VNB)
    pass_up = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=B, s=A, b=VPB)
    pass_down = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=b_n, s=A, b=VNB)
    drive_up = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=Y, g=A, s=B, b=VPB)
    drive_down = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A, s=b_n, b=VNB)
