# ep12_tie: constant outputs

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"HI": "1", "LO": "0"}


# A diode-connected pfet holds the gate of the LO pull-down near VDD, so no
# gate sits on a rail; the HI pull-up takes its gate from LO.
@h.module
class ep12_tie:
    HI = h.Output()
    LO = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    hold = h.Signal()

    hold_up = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=hold, g=hold, s=VDD, b=VPB)
    low_down = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))(d=LO, g=hold, s=VSS, b=VNB)
    high_up = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))(d=HI, g=LO, s=VDD, b=VPB)
