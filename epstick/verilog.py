# Verilog models

import hdl21 as h

DIRECTIONS = {
    h.PortDir.INPUT: "input",
    h.PortDir.OUTPUT: "output",
    h.PortDir.INOUT: "inout",
}


def write_model(module):
    # Ports and directions from the Hdl21 source, supplies included
    names = list(module.ports)
    lines = [f"// {module.name} model, written by epstick.verilog",
             "`timescale 1ns / 1ps",
             "`celldefine",
             f"module {module.name} ({', '.join(names)});"]
    for name, port in module.ports.items():
        lines.append(f"  {DIRECTIONS[port.direction]} {name};")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
