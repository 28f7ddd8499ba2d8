# ep12_ff_lone_var: a clear_preset_var2 with no preset to pair with clear

import hdl21 as h

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B", "clear_preset_var2": "L"}


@h.module
class ep12_ff_lone_var:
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
