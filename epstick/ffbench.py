# Flip-flop schematic benches

import argparse
import ast
import sys
import time
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from epstick import build, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# Bench timing (ns), with the outputs read shortly before the next input moves
PHASE = 2.0
RAMP = 0.1
READ_BEFORE_END = 0.05
STEP = 0.01
LOAD = "3.6f"

# Settled outputs within 10% of VDD from their rail, as signoff's logic check asks
SETTLE_SHARE = 0.10

# Liberty's clear_preset_var values that name a level
PRESET_LEVELS = {"L": 0, "H": 1}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Phase:
    name: str
    changes: dict
    q: int
    q_n: int
    capture: bool = False


def set_and_reset(both, data):
    # Set, reset, both low and both release orders, with every data pin at one
    # level on each clock edge
    both_q, both_q_n = both

    def moves(direction, q, q_n):
        level = 1 if direction == "rises" else 0
        return [Phase(f"hold, clock low, {pin} {direction}", {pin: level}, q, q_n)
                for pin in data]

    return [
        Phase("set", {"SET_B": 0}, 1, 0),
        Phase("set, clock rises", {"CLK": 1}, 1, 0),
        Phase("set, clock falls", {"CLK": 0}, 1, 0),
        Phase("set released", {"SET_B": 1}, 1, 0),
        *moves("rises", 1, 0),
        Phase("reset", {"RESET_B": 0}, 0, 1),
        Phase("reset, clock rises", {"CLK": 1}, 0, 1),
        Phase("set and reset, clock high", {"SET_B": 0}, both_q, both_q_n),
        Phase("set and reset, clock falls", {"CLK": 0}, both_q, both_q_n),
        Phase("reset released first", {"RESET_B": 1}, 1, 0),
        Phase("set released", {"SET_B": 1}, 1, 0),
        *moves("falls", 1, 0),
        Phase("capture 0 after set", {"CLK": 1}, 0, 1, capture=True),
        Phase("hold, clock falls", {"CLK": 0}, 0, 1),
        Phase("set", {"SET_B": 0}, 1, 0),
        Phase("set and reset, clock low", {"RESET_B": 0}, both_q, both_q_n),
        Phase("set released first", {"SET_B": 1}, 0, 1),
        Phase("reset released", {"RESET_B": 1}, 0, 1),
        *moves("rises", 0, 1),
        Phase("capture 1 after reset", {"CLK": 1}, 1, 0, capture=True),
        Phase("hold, clock falls", {"CLK": 0}, 1, 0),
    ]


def dfbbp_schedule(both):
    # The inputs start at D=0, CLK=0, SET_B=1 with RESET_B low from the first phase
    return [
        Phase("reset at start", {"RESET_B": 0}, 0, 1),
        Phase("reset released", {"RESET_B": 1}, 0, 1),
        Phase("hold, clock low, D rises", {"D": 1}, 0, 1),
        Phase("capture 1", {"CLK": 1}, 1, 0, capture=True),
        Phase("hold, clock high, D falls", {"D": 0}, 1, 0),
        Phase("hold, clock falls", {"CLK": 0}, 1, 0),
        Phase("capture 0", {"CLK": 1}, 0, 1, capture=True),
        Phase("hold, clock high, D rises", {"D": 1}, 0, 1),
        Phase("hold, clock falls", {"CLK": 0}, 0, 1),
        Phase("hold, clock low, D falls", {"D": 0}, 0, 1),
        *set_and_reset(both, ("D",)),
    ]


def sdfbbp_schedule(both):
    # The inputs start at D=0, SCD=0, SCE=0, CLK=0, SET_B=1 with RESET_B low from the first phase
    return [
        Phase("reset at start", {"RESET_B": 0}, 0, 1),
        Phase("reset released", {"RESET_B": 1}, 0, 1),

        # Scan multiplexer: D and SCD apart on every capture, SCE and SCD moving at either clock level
        Phase("hold, clock low, D rises", {"D": 1}, 0, 1),
        Phase("capture 1 from D, SCD low", {"CLK": 1}, 1, 0, capture=True),
        Phase("hold, clock high, SCE rises", {"SCE": 1}, 1, 0),
        Phase("hold, clock falls", {"CLK": 0}, 1, 0),
        Phase("capture 0 from SCD, D high", {"CLK": 1}, 0, 1, capture=True),
        Phase("hold, clock high, SCD rises", {"SCD": 1}, 0, 1),
        Phase("hold, clock falls", {"CLK": 0}, 0, 1),
        Phase("hold, clock low, D falls", {"D": 0}, 0, 1),
        Phase("capture 1 from SCD, D low", {"CLK": 1}, 1, 0, capture=True),
        Phase("hold, clock high, SCE falls", {"SCE": 0}, 1, 0),
        Phase("hold, clock falls", {"CLK": 0}, 1, 0),
        Phase("capture 0 from D, SCD high", {"CLK": 1}, 0, 1, capture=True),
        Phase("hold, clock falls", {"CLK": 0}, 0, 1),
        Phase("hold, clock low, SCE rises", {"SCE": 1}, 0, 1),
        Phase("hold, clock low, SCD falls", {"SCD": 0}, 0, 1),
        *set_and_reset(both, ("D", "SCD")),
    ]


@dataclass(frozen=True)
class Bench:
    cell: str
    name: str
    start: dict
    schedule: Callable

    @property
    def inputs(self):
        return tuple(self.start)

    @property
    def source(self):
        return ROOT / "cells" / f"{self.cell}.py"

    @property
    def target(self):
        return f"bench-{self.name}"


# Input levels before the first phase, in the order of the cell's ports
BENCHES = {bench.cell: bench for bench in (
    Bench("ep12_dfbbp_1", "dfbbp", {"D": 0, "CLK": 0, "SET_B": 1, "RESET_B": 1}, dfbbp_schedule),
    Bench("ep12_sdfbbp_1", "sdfbbp",
          {"D": 0, "SCD": 0, "SCE": 0, "CLK": 0, "SET_B": 1, "RESET_B": 1}, sdfbbp_schedule),
)}
DEFAULT_CELL = "ep12_dfbbp_1"


def both_asserted(source):
    # Q and Q_N with SET_B and RESET_B both low, from the cell's FLIPFLOP
    try:
        tree = ast.parse(Path(source).read_text())
    except (OSError, SyntaxError) as error:
        raise BenchError(f"{source}: {error}") from error
    found = None
    for node in tree.body:
        if (isinstance(node, ast.Assign) and len(node.targets) == 1
                and isinstance(node.targets[0], ast.Name) and node.targets[0].id == "FLIPFLOP"):
            try:
                found = ast.literal_eval(node.value)
            except ValueError as error:
                raise BenchError(f"{source}: FLIPFLOP is not a literal") from error
    if not isinstance(found, dict):
        raise BenchError(f"{source}: no FLIPFLOP dictionary")
    levels = []
    for key in ("clear_preset_var1", "clear_preset_var2"):
        value = found.get(key)
        if value not in PRESET_LEVELS:
            raise BenchError(f"{source}: {key} is {value!r}, not a level the bench can judge")
        levels.append(PRESET_LEVELS[value])
    return tuple(levels)


def levels(bench, phases):
    # Input levels of every phase, as 0 or 1
    current = dict(bench.start)
    result = []
    for phase in phases:
        unknown = set(phase.changes) - set(bench.inputs)
        if unknown:
            raise BenchError(f"phase {phase.name!r} drives unknown inputs {sorted(unknown)}")
        current = dict(current, **phase.changes)
        result.append(current)
    return result


def waveforms(bench, phases, vdd):
    # One PWL for each input, at the first phase's levels from time 0
    steps = levels(bench, phases)
    sources = {}
    for name in bench.inputs:
        points = [f"0 {steps[0][name] * vdd:g}"]
        for index in range(1, len(steps)):
            before, after = steps[index - 1][name], steps[index][name]
            if before != after:
                start = index * PHASE
                points += [f"{start:g}n {before * vdd:g}", f"{start + RAMP:g}n {after * vdd:g}"]
        sources[name.lower()] = " ".join(points)
    return sources


def measures(phases, vdd):
    lines = []
    half = vdd / 2
    for number, phase in enumerate(phases, 1):
        start = (number - 1) * PHASE
        read = number * PHASE - READ_BEFORE_END
        lines += [f".meas tran q_{number:02d} find v(q) at={read:g}n",
                  f".meas tran qn_{number:02d} find v(q_n) at={read:g}n"]
        if phase.capture:
            edge = "rise" if phase.q else "fall"
            lines += [f".meas tran clk_{number:02d} when v(clk)={half:g} td={start:g}n rise=1",
                      f".meas tran edge_{number:02d} when v(q)={half:g} td={start:g}n {edge}=1",
                      f".meas tran c2q_{number:02d} param='edge_{number:02d}-clk_{number:02d}'"]
    return lines


def names(phases):
    result = []
    for number, phase in enumerate(phases, 1):
        result += [f"q_{number:02d}", f"qn_{number:02d}"]
        if phase.capture:
            result += [f"clk_{number:02d}", f"edge_{number:02d}", f"c2q_{number:02d}"]
    return result


def deck(bench, phases, netlist_path, corner):
    text = (ROOT / "benches" / f"{bench.name}.sp").read_text()
    return text.format(models="\n".join(spice.model_lines(corner)),
                       netlist=Path(netlist_path).resolve(), vdd=f"{corner.vdd:g}", load=LOAD,
                       step=f"{STEP:g}n", stop=f"{len(phases) * PHASE:g}n",
                       measures="\n".join(measures(phases, corner.vdd)),
                       **waveforms(bench, phases, corner.vdd))


def volts(value):
    # Rounded first, so that a residue of -1 uV prints as 0.000
    return f"{round(value, 3) + 0.0:.3f}"


def near(level, expected, vdd):
    return abs(level - expected * vdd) <= SETTLE_SHARE * vdd


def judge(bench, values, phases, corner):
    # One row for each phase. A missing value is an error, never a pass.
    vdd = corner.vdd
    rows = []
    for number, (phase, inputs) in enumerate(zip(phases, levels(bench, phases)), 1):
        wanted = [f"q_{number:02d}", f"qn_{number:02d}"]
        if phase.capture:
            wanted.append(f"c2q_{number:02d}")
        missing = [name for name in wanted if name not in values]
        if missing:
            raise spice.SpiceError(f"{corner.name}: no measurement {', '.join(missing)}")
        q, q_n = values[wanted[0]], values[wanted[1]]
        passed = near(q, phase.q, vdd) and near(q_n, phase.q_n, vdd)
        delay = ""
        if phase.capture:
            seconds = values[wanted[2]]
            delay = f"{seconds * 1e12:.0f}"

            # Q crossing before the clock is a wrong capture, not a fast one
            passed = passed and seconds > 0
        rows.append({"number": number, "phase": phase.name, "corner": corner.name,
                     "inputs": " ".join(str(inputs[name]) for name in bench.inputs),
                     "q": volts(q), "q_n": volts(q_n),
                     "expected": f"{phase.q}, {phase.q_n}", "delay": delay,
                     "result": "pass" if passed else "fail"})
    return rows


def read(bench, log, phases, corner):
    return judge(bench, spice.parse(log, names(phases), corner.name), phases, corner)


def run_corner(bench, phases, netlist_path, corner, work_dir):
    values = spice.run(deck(bench, phases, netlist_path, corner), Path(work_dir) / corner.name,
                       names(phases))
    return judge(bench, values, phases, corner)


def write_netlist(bench, source, work_dir):
    # The schematic as epstick.netlist writes it, in the bench's own folder
    try:
        cell = build.CellSource(source)
        text = netlist.write(cell.module)
    except (build.BuildError, netlist.NetlistError) as error:
        raise BenchError(str(error)) from error
    if cell.name != bench.cell:
        raise BenchError(f"{source}: the {bench.cell} bench cannot simulate {cell.name}")
    path = Path(work_dir) / f"{bench.cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def table(bench, rows):
    lines = [f"| # | Phase | Corner | {' '.join(bench.inputs)} | Q (V) | Q_N (V) | "
             "Expected Q, Q_N | Clock to Q (ps) | Result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: row["number"]):
        lines.append("| " + " | ".join(str(row[key]) for key in (
            "number", "phase", "corner", "inputs", "q", "q_n", "expected", "delay",
            "result")) + " |")
    return "\n".join(lines)


def report(bench, rows):
    return "\n".join([
        f"# {bench.cell} schematic bench",
        "",
        f"This report is generated by `make {bench.target}`, which simulates the schematic "
        f"netlist of {bench.cell} in one transient at each corner. The first phase starts from "
        f"the operating point at its input levels, and every other phase starts by moving one "
        f"input to the level in its row, with a ramp of {RAMP * 1000:g} ps. Each phase lasts "
        f"{PHASE:g} ns. Q and Q_N, each loaded with {LOAD[:-1]} fF, are read "
        f"{READ_BEFORE_END * 1000:g} ps before the phase ends and pass within "
        f"{SETTLE_SHARE:.0%} of VDD from the expected rail. Levels are given as 0 (VSS) and 1 "
        f"(VDD). Clock to Q is taken from 50% of CLK to 50% of Q on the capture edges.",
        "",
        table(bench, rows),
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.ffbench")
    parser.add_argument("corners", nargs="*", default=list(DEFAULT_CORNERS))
    parser.add_argument("--cell", choices=sorted(BENCHES), default=DEFAULT_CELL)
    parser.add_argument("--source", default=None)
    parser.add_argument("--work", default=None)
    parser.add_argument("--report", default=None)
    args = parser.parse_args(argv)
    bench = BENCHES[args.cell]
    source = args.source or bench.source
    work = args.work or ROOT / "build" / "benches" / bench.name
    unknown = [name for name in args.corners if name not in spice.CORNERS]
    if unknown:
        print(f"unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        phases = bench.schedule(both_asserted(source))
        netlist_path = write_netlist(bench, source, work)
        rows = []
        for name in args.corners:
            print(f"{bench.cell} bench at {name}: {len(phases)} phases", flush=True)
            started = time.monotonic()
            found = run_corner(bench, phases, netlist_path, spice.CORNERS[name], work)
            failed = sum(row["result"] == "fail" for row in found)
            print(f"  {len(found) - failed} pass, {failed} fail, "
                  f"{time.monotonic() - started:.1f} s", flush=True)
            rows += found
    except (BenchError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(bench, rows))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report(bench, rows))
        print(f"report written to {args.report}")
    return 1 if any(row["result"] == "fail" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
