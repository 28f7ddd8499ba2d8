# ep12_with_device: one instance, which the device-free writer refuses

import hdl21 as h

LAYOUT = "fill_1"


@h.module
class ep12_load:
    VDD = h.Inout()
    VSS = h.Inout()


@h.module
class ep12_with_device:
    VDD = h.Inout()
    VSS = h.Inout()
    load = ep12_load(VDD=VDD, VSS=VSS)
