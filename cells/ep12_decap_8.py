# ep12_decap_8: decoupling capacitor, eight sites

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

from epstick.special import decap_devices

LAYOUT = "decap_8"
N_WIDTH, P_WIDTH, LENGTH = decap_devices(8)


@h.module
class ep12_decap_8:
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()

    hold_down = NMOS_1p8V_STD(MosParams(w=N_WIDTH, l=LENGTH))(d=VSS, g=VDD, s=VSS, b=VNB)
    hold_up = PMOS_1p8V_HIGH(MosParams(w=P_WIDTH, l=LENGTH))(d=VDD, g=VSS, s=VDD, b=VPB)
