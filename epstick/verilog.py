# Verilog models, with specify delays from the tt Liberty

import argparse
import re
import sys
from pathlib import Path

import hdl21 as h

from epstick.liberty import LibertyError, delays as liberty_delays

ROOT = Path(__file__).resolve().parent.parent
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


def write_model(module, function=None, delays=None):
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
    if delays:
        lines.append("  specify")
        for (pin, output), (rise, fall) in delays.items():
            lines.append(f"    ({pin} => {output}) = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    from epstick.build import BuildError, find_cells

    parser = argparse.ArgumentParser(prog="python -m epstick.verilog")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib" / "ep12__tt_025C_1v80.lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell)")
    args = parser.parse_args(argv)
    try:
        path = Path(args.lib)
        if not path.is_file():
            raise VerilogError(f"{path}: no Liberty to take the specify delays from")
        text = path.read_text()
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for source in find_cells(ROOT / "cells", args.cells or None):
            delays = liberty_delays(text, source.name) if source.function else {}
            (out / f"{source.name}.v").write_text(
                write_model(source.module, source.function, delays))
            print(f"{source.name}: {len(delays)} specify delays", flush=True)
    except (VerilogError, LibertyError, BuildError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
