# ep12_ff_bad_var: a flip-flop whose clear_preset_var1 is no Liberty value

import hdl21 as h

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B", "preset": "!SET_B",
            "clear_preset_var1": "Z", "clear_preset_var2": "L"}


@h.module
class ep12_ff_bad_var:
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
