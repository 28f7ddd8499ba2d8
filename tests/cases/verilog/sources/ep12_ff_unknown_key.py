# ep12_ff_unknown_key: a flip-flop with a key that Liberty's ff group lacks

import hdl21 as h

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = {"next_state": "D", "clocked_on": "CLK", "enable": "SET_B"}


@h.module
class ep12_ff_unknown_key:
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
