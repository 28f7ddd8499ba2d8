# not_a_module: a generator function handed over in place of a module

import hdl21 as h


@h.paramclass
class Params:
    w = h.Param(dtype=float, desc="width")


@h.generator
def cell(params: Params) -> h.Module:
    return h.Module(name="cell")


CELL = cell
ERROR = "not an Hdl21 module"
