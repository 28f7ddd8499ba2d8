# long_header: a subcircuit header over 80 columns, and a comment line that is never broken

import hdl21 as h

CELL = h.Module(name="ep12_" + "long" * 16)
for index in range(14):
    CELL.add(h.Inout(), name=f"port{index}")
