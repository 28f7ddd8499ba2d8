# Verilog models, with specify delays from the tt Liberty

import argparse
import re
import sys
from pathlib import Path

import hdl21 as h

from epstick.liberty import SPECIFY_POINT, LibertyError, delays as liberty_delays, timing_groups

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


# Constraints are read at the middle of their 3 by 3 tables (122 ps on both pins) and
# pulse widths at the middle slew; delays at the logic cells' point
CONSTRAINT_POINT = (1, 1)
PULSE_POINT = 1
CLOCK_EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
SETUP_HOLD = {"setup_rising": "posedge", "setup_falling": "negedge"}
RECOVERY = {"recovery_rising": "posedge", "recovery_falling": "negedge"}


def asserting_edge(module, flipflop, pin):
    # The edge of pin that asserts clear or preset, from the ff group's expressions
    for key in ("clear", "preset"):
        text = flipflop.get(key, "").replace(" ", "")
        if text == f"!{pin}":
            return "negedge"
        if text == pin:
            return "posedge"
    raise VerilogError(f"{module.name}: {pin} is neither the clear nor the preset of the ff group")


def data_source(module, flipflop):
    # The first input named by next_state, the data pin of the clock arcs
    for name in re.findall(r"[A-Za-z_]\w*", flipflop["next_state"]):
        if name in module.ports:
            return name
    raise VerilogError(f"{module.name}: next_state names no input")


def table_entry(timing, name, point, module):
    table = timing.tables.get(name)
    if table is None:
        raise VerilogError(f"{module.name}: {timing.related} to {timing.pin} "
                           f"({timing.kind}) has no {name} table")
    try:
        return table[point[0]][point[1]]
    except IndexError as error:
        raise VerilogError(f"{module.name}: the {name} table of {timing.related} to "
                           f"{timing.pin} is smaller than the point {point}") from error


def flipflop_specify(module, flipflop, function, timings):
    # Arcs, then setup and hold, recovery and removal, and pulse widths
    polarity = {"IQ": "+:", "IQN": "-:"}
    source = data_source(module, flipflop)
    paths, checks = [], []
    constraints = {}
    for timing in timings:
        if timing.kind in CLOCK_EDGES:
            if function.get(timing.pin) not in polarity:
                raise VerilogError(f"{module.name}: {timing.pin} is neither IQ nor IQN")
            rise = table_entry(timing, "cell_rise", SPECIFY_POINT, module)
            fall = table_entry(timing, "cell_fall", SPECIFY_POINT, module)
            paths.append(f"    ({CLOCK_EDGES[timing.kind]} {timing.related} => ({timing.pin} "
                         f"{polarity[function[timing.pin]]} {source})) = ({rise:.4f}, {fall:.4f});")
        elif timing.kind in ("clear", "preset"):
            sense = {"positive_unate": "+:", "negative_unate": "-:"}.get(timing.sense)
            if not sense:
                raise VerilogError(f"{module.name}: {timing.related} to {timing.pin} has the "
                                   f"sense {timing.sense!r}, not a unate one")
            values = [table_entry(timing, name, SPECIFY_POINT, module)
                      for name in ("cell_rise", "cell_fall") if name in timing.tables]
            if not values:
                raise VerilogError(f"{module.name}: {timing.related} to {timing.pin} has no delay")
            edge = asserting_edge(module, flipflop, timing.related)
            paths.append(f"    ({edge} {timing.related} => ({timing.pin} {sense} {timing.related})) = "
                         f"({', '.join(f'{value:.4f}' for value in values)});")
        elif timing.kind == "combinational":
            raise VerilogError(f"{module.name}: {timing.related} to {timing.pin} is "
                               f"combinational in a flip-flop")
        elif timing.kind == "min_pulse_width":
            for name, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if name in timing.tables:
                    width = table_entry(timing, name, (0, PULSE_POINT), module)
                    guard = " &&& enabled" if timing.pin == flipflop["clocked_on"] else ""
                    checks.append(f"    $width({edge} {timing.pin}{guard}, {width:.4f});")
        else:
            constraints[(timing.pin, timing.related, timing.kind)] = timing

    # Pair setup with hold and recovery with removal
    for (pin, related, kind), first in sorted(constraints.items()):
        if kind in SETUP_HOLD:
            hold = constraints.get((pin, related, kind.replace("setup", "hold")))
            if hold is None:
                raise VerilogError(f"{module.name}: {pin} has a setup but no hold on {related}")
            for name, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                checks.append(f"    $setuphold({SETUP_HOLD[kind]} {related} &&& enabled, "
                              f"{edge} {pin}, "
                              f"{table_entry(first, name, CONSTRAINT_POINT, module):.4f}, "
                              f"{table_entry(hold, name, CONSTRAINT_POINT, module):.4f});")
        elif kind in RECOVERY:
            removal = constraints.get((pin, related, kind.replace("recovery", "removal")))
            if removal is None:
                raise VerilogError(f"{module.name}: {pin} has a recovery but no removal on "
                                   f"{related}")
            release = {"negedge": "posedge", "posedge": "negedge"}[
                asserting_edge(module, flipflop, pin)]
            checks.append(f"    $recrem({release} {pin}, {RECOVERY[kind]} {related}, "
                          f"{table_entry(first, 'rise_constraint', CONSTRAINT_POINT, module):.4f}, "
                          f"{table_entry(removal, 'rise_constraint', CONSTRAINT_POINT, module):.4f});")
        elif not kind.startswith(("hold", "removal")):
            raise VerilogError(f"{module.name}: no Verilog check for the timing type {kind}")
    if not paths:
        raise VerilogError(f"{module.name}: the Liberty gives the flip-flop no arcs")

    # Checks on the clock apply only while neither clear nor preset is asserted
    return (["  wire enabled = ~clear & ~preset;", "  specify"] + paths + checks
            + ["  endspecify"])


def write_model(module, function=None, delays=None, flipflop=None, timings=None):
    # Ports and directions from the Hdl21 source, supplies included
    function = function or {}
    names = list(module.ports)
    primitives, states = [], []
    if flipflop:
        if delays:
            raise VerilogError(f"{module.name}: a flip-flop takes its specify block from "
                               f"its timing groups, not from combinational delays")
        primitives, states = state_lines(module, flipflop)
        if timings is not None:
            states += flipflop_specify(module, flipflop, function, timings)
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
                timings = timing_groups(text, source.name)
                (out / f"{source.name}.v").write_text(
                    write_model(source.module, source.function, flipflop=source.flipflop,
                                timings=timings))
                print(f"{source.name}: specify block from {len(timings)} timing groups",
                      flush=True)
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
