# Verilog models

import re

import hdl21 as h

DIRECTIONS = {
    h.PortDir.INPUT: "input",
    h.PortDir.OUTPUT: "output",
    h.PortDir.INOUT: "inout",
}


class VerilogError(Exception):
    pass


def expression(text):
    # Liberty function syntax to Verilog
    if text.strip() in ("0", "1"):
        return f"1'b{text.strip()}"
    converted = text.replace("!", "~").replace("+", "|").replace("*", "&")
    if not re.fullmatch(r"[A-Za-z0-9_ ()~&|^]+", converted):
        raise VerilogError(f"cannot read the function {text!r}")
    return converted


def write_model(module, function=None):
    # Ports and directions from the Hdl21 source, supplies included
    function = function or {}
    names = list(module.ports)
    lines = [f"// {module.name} model, written by epstick.verilog",
             "`timescale 1ns / 1ps",
             "`celldefine",
             f"module {module.name} ({', '.join(names)});"]
    for name, port in module.ports.items():
        lines.append(f"  {DIRECTIONS[port.direction]} {name};")
    for name, text in function.items():
        if name not in module.ports:
            raise VerilogError(f"{module.name}: FUNCTION names {name}, which is no port")
        lines.append(f"  assign {name} = {expression(text)};")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
