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


# Next state for each clear_preset_var value while clear and preset are both asserted
BOTH_ASSERTED = {"L": "0", "H": "1", "N": "-", "X": "x"}

# Rising-edge state with clear and preset acting by level. Their rows are levels, which
# match a change on any input, so releasing one of two asserted inputs gives the other's state.
PRIMITIVE = """`ifndef {macro}
`define {macro}
primitive {name} (Q, CLEAR, PRESET, CLK, D);
  output Q;
  input CLEAR, PRESET, CLK, D;
  reg Q;
  table
  // CLEAR PRESET CLK  D  : Q : Q+
       1     0     ?    ?  : ? : 0 ;
       0     1     ?    ?  : ? : 1 ;
       1     1     ?    ?  : ? : {both} ;
       *     0     ?    ?  : 0 : 0 ;
       0     *     ?    ?  : 1 : 1 ;
      (?0)   0     ?    ?  : ? : - ;
       0    (?0)   ?    ?  : ? : - ;
       ?     0    (01)  0  : ? : 0 ;
       0     ?    (01)  1  : ? : 1 ;
       ?     0     p    0  : 0 : 0 ;
       0     ?     p    1  : 1 : 1 ;
       0     0     n    ?  : ? : - ;
       0     0     ?    *  : ? : - ;
  endtable
endprimitive
`endif
"""


def expression(text):
    # Liberty function syntax to Verilog
    if text.strip() in ("0", "1"):
        return f"1'b{text.strip()}"
    converted = text.replace("!", "~").replace("+", "|").replace("*", "&")
    if not re.fullmatch(r"[A-Za-z0-9_ ()~&|^]+", converted):
        raise VerilogError(f"cannot read the function {text!r}")
    return converted


def primitive_name(module, value):
    if value not in BOTH_ASSERTED:
        raise VerilogError(f"{module.name}: clear_preset_var {value!r} has no Verilog model; "
                           f"only {' '.join(BOTH_ASSERTED)} have one")
    return f"{module.name.split('_')[0]}_udp_dff_pr_{value}"


def state_lines(module, flipflop):
    # Map the ff group onto two states, IQN with clear and preset exchanged
    missing = [key for key in ("next_state", "clocked_on") if key not in flipflop]
    if missing:
        raise VerilogError(f"{module.name}: the flip-flop gives no {' and no '.join(missing)}")
    values = [flipflop.get("clear_preset_var1", "X"), flipflop.get("clear_preset_var2", "X")]
    names = [primitive_name(module, value) for value in values]
    lines = [f"  wire next_state = {expression(flipflop['next_state'])};",
             "  wire next_state_n = ~next_state;",
             f"  wire clocked_on = {expression(flipflop['clocked_on'])};",
             f"  wire clear = {expression(flipflop.get('clear', '0'))};",
             f"  wire preset = {expression(flipflop.get('preset', '0'))};",
             "  wire IQ, IQN;",
             f"  {names[0]} iq (IQ, clear, preset, clocked_on, next_state);",
             f"  {names[1]} iqn (IQN, preset, clear, clocked_on, next_state_n);"]
    primitives = [PRIMITIVE.format(name=name, macro=name.upper(), both=BOTH_ASSERTED[value])
                  for name, value in sorted(set(zip(names, values)))]
    return primitives, lines


def write_model(module, function=None, delays=None, flipflop=None):
    # Ports and directions from the Hdl21 source, supplies included
    function = function or {}
    names = list(module.ports)
    primitives, states = [], []
    if flipflop:
        if delays:
            raise VerilogError(f"{module.name}: a flip-flop's specify block comes with its "
                               f"characterisation, so it takes no delays yet")
        primitives, states = state_lines(module, flipflop)
    lines = [f"// {module.name} model, written by epstick.verilog",
             "`timescale 1ns / 1ps",
             *primitives,
             "`celldefine",
             f"module {module.name} ({', '.join(names)});"]
    for name, port in module.ports.items():
        lines.append(f"  {DIRECTIONS[port.direction]} {name};")
    lines += states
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
            if source.flipflop:
                (out / f"{source.name}.v").write_text(
                    write_model(source.module, source.function, flipflop=source.flipflop))
                print(f"{source.name}: functional model, no specify block until the flip-flop "
                      f"is characterised", flush=True)
                continue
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
