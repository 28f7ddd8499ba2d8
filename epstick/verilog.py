# Verilog models, with specify delays from the tt Liberty

import argparse
import re
import sys
from pathlib import Path

import hdl21 as h

ROOT = Path(__file__).resolve().parent.parent
DIRECTIONS = {
    h.PortDir.INPUT: "input",
    h.PortDir.OUTPUT: "output",
    h.PortDir.INOUT: "inout",
}

# Specify delays are read from the Liberty tables at this point, the third
# slew (53 ps) and the third load (3.6 fF), near a fanout of one
SPECIFY_POINT = (2, 2)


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


# Liberty reading

def block(text, head, where):
    # The body of the first group that starts with head, braces matched
    start = text.find(head)
    if start < 0:
        raise VerilogError(f"{where}: no {head.strip()}")
    opening = text.find("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise VerilogError(f"{where}: {head.strip()} is never closed")


def groups(text, head):
    found, position = [], 0
    while True:
        start = text.find(head, position)
        if start < 0:
            return found
        body = block(text[start:], head, head)
        found.append(body)
        position = start + len(head) + len(body)


def table_value(body, name, point, where):
    match = re.search(rf"{name}\s*\(\s*\"[^\"]*\"\s*\)\s*{{(.*?)}}", body, re.S)
    if not match:
        raise VerilogError(f"{where}: no {name} table")
    values = re.search(r"values\s*\((.*?)\)\s*;", match.group(1), re.S)
    if not values:
        raise VerilogError(f"{where}: the {name} table has no values")
    rows = re.findall(r"\"([^\"]*)\"", values.group(1))
    try:
        table = [[float(value) for value in row.split(",")] for row in rows]
        return table[point[0]][point[1]]
    except (ValueError, IndexError) as error:
        raise VerilogError(f"{where}: cannot read the {name} table") from error


def liberty_delays(text, cell, point=SPECIFY_POINT):
    # (pin, output) -> (rise, fall) in ns
    body = block(text, f"cell (\"{cell}\")", cell)
    delays = {}
    for pin_body, output in ((block(body[match.start():], match.group(0), cell), match.group(1))
                             for match in re.finditer(r"(?<!\w)pin \(\"(\w+)\"\)", body)):
        for timing in groups(pin_body, "timing ()"):
            related = re.search(r"related_pin\s*:\s*\"(\w+)\"", timing)
            if not related:
                raise VerilogError(f"{cell}: a timing group of {output} has no related_pin")
            where = f"{cell} {related.group(1)} to {output}"
            delays[(related.group(1), output)] = (table_value(timing, "cell_rise", point, where),
                                                  table_value(timing, "cell_fall", point, where))
    return delays


def main(argv=None):
    from epstick.build import BuildError, find_cells

    parser = argparse.ArgumentParser(prog="python -m epstick.verilog")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib" / "ep12__tt_025C_1v80.lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    args = parser.parse_args(argv)
    try:
        path = Path(args.lib)
        if not path.is_file():
            raise VerilogError(f"{path}: no Liberty to take the specify delays from")
        text = path.read_text()
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for source in find_cells(ROOT / "cells"):
            delays = liberty_delays(text, source.name) if source.function else {}
            (out / f"{source.name}.v").write_text(
                write_model(source.module, source.function, delays))
            print(f"{source.name}: {len(delays)} specify delays", flush=True)
    except (VerilogError, BuildError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
