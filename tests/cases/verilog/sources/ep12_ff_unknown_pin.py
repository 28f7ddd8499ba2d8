# ep12_ff_unknown_pin: a next_state that reads no input of the cell

import hdl21 as h

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = {"next_state": "DATA", "clocked_on": "CLK"}


@h.module
class ep12_ff_unknown_pin:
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
