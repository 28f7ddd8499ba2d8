# ep12_ff_not_a_dict: FLIPFLOP given as a string

import hdl21 as h

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = "D on CLK"


@h.module
class ep12_ff_not_a_dict:
    D = h.Input()
    CLK = h.Input()
    SET_B = h.Input()
    RESET_B = h.Input()
    Q = h.Output()
    Q_N = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
