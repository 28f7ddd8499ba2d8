# ep12_ff_function_on_input: a flip-flop output whose FUNCTION reads an input

import hdl21 as h

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "!D"}
FLIPFLOP = {"next_state": "D", "clocked_on": "CLK"}


@h.module
class ep12_ff_function_on_input:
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
