# ep12_pull_down_only: an open-drain pair of pull-downs and no pull-up, so the p row is empty

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD

LAYOUT = "logic"
FUNCTION = {}


@h.module
class ep12_pull_down_only:
    A = h.Input()
    B = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()

    down_a = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=A, s=VSS, b=VNB)
    down_b = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=Y, g=B, s=VSS, b=VNB)
