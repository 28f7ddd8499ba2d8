# ep12_ff_toggle: every key, with clear_preset_var values T and X

import hdl21 as h

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B", "preset": "!SET_B",
            "clear_preset_var1": "T", "clear_preset_var2": "X"}


@h.module
class ep12_ff_toggle:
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
