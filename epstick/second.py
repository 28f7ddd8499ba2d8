# Second simulation of Liberty entries

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from epstick import liberty

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases" / "second"
COMBINATIONAL_DECK = "a21oi_tt.sp"
SETUP_DECK = "dfbbp_setup_tt.sp"

# Agreement limits: a share of the Liberty entry, or the floor where that is larger
DELAY_SHARE = 0.03
ENERGY_SHARE = 0.05
SETUP_SHARE = 0.03
SETUP_FLOOR = 0.003          # ns

# A capture passes when Q and Q_N end within 10% of VDD of their new rails,
# each no more than 10% later than at the long offset
SETTLED_SHARE = 0.10
PUSH_OUT = 1.10
CAPTURED = {"q": 1, "q_n": 0}

# Setup search in whole ps: the first window, its bounds and the reference
FIRST_WINDOW = (-100, 100)
LOWEST_OFFSET, HIGHEST_OFFSET = -1000, 2000
LONG_OFFSET = 1500

RUN_TIMEOUT = 600            # s

# The kit's own ngspice settings, on one thread
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

COMBINATIONAL_NAMES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition",
                       "fall_power", "rise_power")
SETUP_NAMES = ("q_before", "q_n_before", "q_end", "q_n_end", "q_delay", "q_n_delay")


class SecondError(Exception):
    pass


# Decks

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?",
                         text.strip().lower())
    if not match:
        raise SecondError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise SecondError(f"{path}: no such deck")
    text = path.read_text()
    if not text.startswith("*"):
        raise SecondError(f"{path}: the first line must be the title")
    return text


def deck_params(text, names, where):
    # Plain numbers of the deck's .param lines; expressions in braces are skipped
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
            if value.startswith("<"):
                continue
            found[name.lower()] = spice_number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SecondError(f"{where}: no .param {', '.join(missing)}")
    return {name: found[name] for name in names}


def deck_temperature(text, where):
    match = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not match:
        raise SecondError(f"{where}: no .temp")
    return spice_number(match.group(1))


def fill(text, values, where):
    # Replace each <name> of the deck; every one must be there and none left over
    for name, value in values.items():
        marker = f"<{name}>"
        if marker not in text:
            raise SecondError(f"{where}: no {marker} to fill")
        text = text.replace(marker, str(value))
    left = re.findall(r"<\w+>", text)
    if left:
        raise SecondError(f"{where}: {', '.join(sorted(set(left)))} left unfilled")
    return text


def combined_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SecondError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise SecondError(f"{path}: no sky130.lib.spice")
    return path


# ngspice

MEASURED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!?\s*$", re.I)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)", re.I)


def parse(log, names, where):
    # Each named measure's value, or its name in failed; anything else is an error
    values, failed = {}, set()
    for line in log.splitlines():
        failure = FAILED.match(line) or MEASURE_ERROR.match(line)
        if failure:
            name = failure.group(1).lower()
            if name not in names:
                raise SecondError(f"{where}: measure {name} failed, and it is no figure")
            failed.add(name)
            continue
        if re.match(r"^\s*error", line, re.I):
            raise SecondError(f"{where}: {line.strip()}")
        match = MEASURED.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise SecondError(f"{where}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SecondError(f"{where}: {name} is {value}")
        if name in values:
            raise SecondError(f"{where}: {name} printed twice")
        values[name] = value
    both = failed & set(values)
    if both:
        raise SecondError(f"{where}: {', '.join(sorted(both))} both failed and printed")
    missing = [name for name in names if name not in values and name not in failed]
    if missing:
        raise SecondError(f"{where}: ngspice printed no {', '.join(missing)}")
    return values, failed


def run(text, folder, names):
    # One ngspice process on one thread, in a folder of its own
    if shutil.which("ngspice") is None:
        raise SecondError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SecondError(f"{folder}: ngspice did not finish in {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SecondError(f"{folder}: ngspice exited with {result.returncode}\n{log[-1500:]}")
    return parse(log, names, folder / "ngspice.log")


# Liberty

def library_number(text, name, where):
    match = re.search(rf"(?<!\w){name}\s*:\s*([-\d.eE+]+)\s*;", text)
    if not match:
        raise liberty.LibertyError(f"{where}: no {name}")
    return float(match.group(1))


def pin_groups(text, cell, pin, kind):
    body = liberty.cell_body(text, cell)
    for match in liberty.PIN.finditer(body):
        if match.group(1) == pin:
            pin_body = liberty.block(body[match.start():], match.group(0), cell)
            return liberty.groups(pin_body, kind, f"{cell} pin {pin}")
    raise liberty.LibertyError(f"{cell}: no pin {pin}")


def group_of(text, cell, pin, kind, related, timing_type=None):
    # The one group of a pin with this related pin and timing type
    found = [body for body in pin_groups(text, cell, pin, kind)
             if liberty.attribute(body, "related_pin") == related
             and (timing_type is None or liberty.attribute(body, "timing_type") == timing_type)]
    where = f"{cell} {related} to {pin}"
    if len(found) != 1:
        raise liberty.LibertyError(f"{where}: {len(found)} {kind} groups "
                                   f"{timing_type or ''}".rstrip())
    return found[0]


def axis(table, name, where):
    match = re.search(rf"{name}\s*\(\s*\"([^\"]*)\"\s*\)", table)
    if not match:
        raise liberty.LibertyError(f"{where}: no {name}")
    try:
        return [float(value) for value in match.group(1).split(",")]
    except ValueError:
        raise liberty.LibertyError(f"{where}: cannot read {name}") from None


def position(values, wanted, name, where):
    for index, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=1e-6):
            return index
    raise liberty.LibertyError(f"{where}: {name} holds no {wanted:g}")


def table_entry(group, name, first, second, where):
    # The entry of a two-index table at the given index values
    head = re.search(rf"(?<!\w){name}\s*\(\s*\"[^\"]*\"\s*\)\s*\{{", group)
    if not head:
        raise liberty.LibertyError(f"{where}: no {name} table")
    end = liberty.closing(group, head.end() - 1, f"{where}: {name}")
    table = group[head.end():end]
    where = f"{where} {name}"
    rows = liberty.table_rows(table, name, where)
    firsts, seconds = axis(table, "index_1", where), axis(table, "index_2", where)
    if len(rows) != len(firsts) or len(rows[0]) != len(seconds):
        raise liberty.LibertyError(f"{where}: the values do not fit the indexes")
    return rows[position(firsts, first, "index_1", where)][
        position(seconds, second, "index_2", where)]


def check_corner(text, vdd, temperature, where):
    # The deck must run at the Liberty's own voltage and temperature
    listed = (library_number(text, "nom_voltage", "Liberty"),
              library_number(text, "nom_temperature", "Liberty"))
    if not (math.isclose(listed[0], vdd, abs_tol=1e-6)
            and math.isclose(listed[1], temperature, abs_tol=1e-6)):
        raise SecondError(f"{where} runs at {vdd:g} V, {temperature:g} C but the Liberty is at "
                          f"{listed[0]:g} V, {listed[1]:g} C")


# Comparison

@dataclass
class Figure:
    name: str
    measured: float
    listed: float
    swapped: float             # the other edge's entry at the same point
    unit: str
    share: float
    floor: float = 0.0

    def limit(self, listed=None):
        listed = self.listed if listed is None else listed
        return max(self.share * abs(listed), self.floor)

    def agrees(self):
        return abs(self.measured - self.listed) <= self.limit()

    def swap_caught(self):
        return abs(self.measured - self.swapped) > self.limit(self.swapped)


def relative(value, listed):
    if listed == 0:
        return "n/a"
    return f"{(value - listed) / abs(listed) * 100:+.2f}%"


def report_lines(figures):
    # One line a figure: both values, the difference and its limit, then the
    # other edge's entry and how far this figure lies from it
    width = max(len(figure.name) for figure in figures) + 2
    lines = [f"{'figure':<{width}}{'second':>11}{'Liberty':>11}{'difference':>12}{'':>9}"
             f"{'limit':>9}{'other edge':>12}{'':>10}  result"]
    for figure in figures:
        verdict = "agrees" if figure.agrees() else "DIFFERS"
        swap = "other edge apart" if figure.swap_caught() else "OTHER EDGE WITHIN LIMIT"
        lines.append(f"{figure.name:<{width}}{figure.measured:>11.6f}{figure.listed:>11.6f}"
                     f"{figure.measured - figure.listed:>+12.6f}"
                     f"{relative(figure.measured, figure.listed):>9}"
                     f"{figure.limit():>9.6f}{figure.swapped:>12.6f}"
                     f"{relative(figure.measured, figure.swapped):>10}  {figure.unit}, "
                     f"{verdict}, {swap}")
    return lines


# a21oi

@dataclass
class GateBench:
    label: str
    deck: str
    listed: dict


def gate_bench(lib_text, extracted):
    # The filled deck and the Liberty's entries at its point
    where = DECKS / COMBINATIONAL_DECK
    text = read_deck(where)
    params = deck_params(text, ("vdd", "slew", "load"), where)
    check_corner(lib_text, params["vdd"], deck_temperature(text, where), where)
    slew, load = params["slew"] * 1e9, params["load"] * 1e12

    cell, pin, output = "ep12_a21oi_1", "A1", "Y"
    timing = group_of(lib_text, cell, output, "timing", pin)
    power = group_of(lib_text, cell, output, "internal_power", pin)
    label = f"{cell} {pin} to {output}"
    listed = {name: table_entry(timing, name, slew, load, label)
              for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition")}
    listed.update({name: table_entry(power, name, slew, load, label)
                   for name in ("fall_power", "rise_power")})

    netlist = Path(extracted) / f"{cell}.spice"
    if not netlist.is_file():
        raise SecondError(f"{netlist}: no extracted netlist")
    deck = fill(text, {"combined": combined_models(), "netlist": netlist.resolve()}, where)
    print(f"{cell}: slew {slew:g} ns, load {load:g} pF", flush=True)
    return GateBench(label, deck, listed)


def run_gate(bench, work):
    values, failed = run(bench.deck, work, COMBINATIONAL_NAMES)
    if failed:
        raise SecondError(f"{work}: measure {', '.join(sorted(failed))} failed")
    return combinational_figures(bench.label, values, bench.listed)


def combinational_figures(label, values, listed):
    # Delays in s and energies in pJ from the deck, beside the Liberty's ns and pJ
    other = {"fall": "rise", "rise": "fall"}
    figures = []
    for edge in ("fall", "rise"):
        for name, scale, unit, share in ((f"cell_{edge}", 1e9, "ns", DELAY_SHARE),
                                         (f"{edge}_transition", 1e9, "ns", DELAY_SHARE),
                                         (f"{edge}_power", 1.0, "pJ", ENERGY_SHARE)):
            swapped = name.replace(edge, other[edge])
            figures.append(Figure(f"{label} {name}", values[name] * scale, listed[name],
                                  listed[swapped], unit, share))
    return figures


# Setup of dfbbp

@dataclass
class Capture:
    offset: int                # ps
    values: dict
    failed: set


def settled(capture, vdd):
    return all(abs(capture.values[f"{output}_end"] - level * vdd) <= SETTLED_SHARE * vdd
               for output, level in CAPTURED.items())


def check_stored(capture, vdd, where):
    # The first clock pulse must have stored the value opposite to the capture
    for output, level in CAPTURED.items():
        if abs(capture.values[f"{output}_before"] - (1 - level) * vdd) > SETTLED_SHARE * vdd:
            raise SecondError(f"{where}: {output} is at {capture.values[f'{output}_before']:.3f} V "
                              f"before the race, so the flop did not hold {1 - CAPTURED['q']}")


def delays(capture, where):
    found = {}
    for output in CAPTURED:
        name = f"{output}_delay"
        if name in capture.failed:
            raise SecondError(f"{where}: {output} ends on its new rail but {name} failed")
        found[output] = capture.values[name]
    return found


def passes(capture, reference, vdd, where=""):
    if not settled(capture, vdd):
        return False
    measured = delays(capture, where)
    return all(measured[output] <= PUSH_OUT * reference[output] for output in CAPTURED)


class SetupBench:
    def __init__(self, text, netlist, work, vdd):
        self.text = text
        self.netlist = netlist
        self.work = Path(work)
        self.vdd = vdd
        self.reference = None
        self.runs = 0

    def capture(self, offset, folder):
        deck = fill(self.text, {"combined": combined_models(), "netlist": self.netlist,
                                "offset": f"{offset}p"}, DECKS / SETUP_DECK)
        values, failed = run(deck, self.work / folder, SETUP_NAMES)
        self.runs += 1
        missing = {name for name in failed if not name.endswith("_delay")}
        if missing:
            raise SecondError(f"{self.work / folder}: measure {', '.join(sorted(missing))} failed")
        capture = Capture(offset, values, failed)
        check_stored(capture, self.vdd, self.work / folder)
        return capture

    def judge(self, offset):
        if not LOWEST_OFFSET <= offset <= HIGHEST_OFFSET:
            raise SecondError(f"setup: offset {offset} ps is outside {LOWEST_OFFSET} to "
                              f"{HIGHEST_OFFSET} ps")
        capture = self.capture(offset, f"{offset:+d}ps")
        return self.verdict(capture)

    def verdict(self, capture):
        result = passes(capture, self.reference, self.vdd, self.work / f"{capture.offset:+d}ps")
        print(f"  setup at {capture.offset:+d} ps: {'passes' if result else 'fails'}", flush=True)
        return result

    def take_reference(self, capture):
        where = self.work / "reference"
        if not settled(capture, self.vdd):
            raise SecondError(f"{where}: D {LONG_OFFSET} ps ahead of CLK is not captured")
        self.reference = delays(capture, where)
        print(f"  reference at +{LONG_OFFSET} ps: Q {self.reference['q'] * 1e12:.1f} ps, "
              f"Q_N {self.reference['q_n'] * 1e12:.1f} ps", flush=True)


def search(judge, window=FIRST_WINDOW, first=None):
    # Least passing offset (ps) by bisection between a failing and a passing one.
    # first holds the verdicts of the window's ends if they are known already.
    low, high = window
    low_passes, high_passes = first if first else (judge(low), judge(high))

    # Widen the window until its low end fails and its high end passes
    while low_passes:
        high, low = low, low - 2 * (high - low)
        low_passes = judge(low)
    while not high_passes:
        low, high = high, high + 2 * (high - low)
        high_passes = judge(high)

    # Bisect down to 1 ps
    while high - low > 1:
        middle = (low + high) // 2
        if judge(middle):
            high = middle
        else:
            low = middle
    return high


def setup_bench(lib_text, extracted, work):
    # The bench and the Liberty's rise and fall constraints at its point
    where = DECKS / SETUP_DECK
    text = read_deck(where)
    params = deck_params(text, ("vdd", "d_slew", "clk_slew"), where)
    vdd = params["vdd"]
    check_corner(lib_text, vdd, deck_temperature(text, where), where)
    d_slew, clk_slew = params["d_slew"] * 1e9, params["clk_slew"] * 1e9

    cell = "ep12_dfbbp_1"
    group = group_of(lib_text, cell, "D", "timing", "CLK", "setup_rising")
    label = f"{cell} D to CLK setup"
    listed = {name: table_entry(group, name, d_slew, clk_slew, label)
              for name in ("rise_constraint", "fall_constraint")}

    netlist = Path(extracted) / f"{cell}.spice"
    if not netlist.is_file():
        raise SecondError(f"{netlist}: no extracted netlist")
    print(f"{cell}: setup of D rising, D slew {d_slew:g} ns, CLK slew {clk_slew:g} ns",
          flush=True)
    return SetupBench(text, netlist.resolve(), work, vdd), label, listed


# Command

def second(lib, extracted, work):
    lib = Path(lib)
    if not lib.is_file():
        raise SecondError(f"{lib}: no Liberty file")
    lib_text = lib.read_text()
    work = Path(work)
    started = time.monotonic()

    # Read every Liberty entry before the first run, so that a missing one fails at once
    gate = gate_bench(lib_text, extracted)
    bench, label, listed = setup_bench(lib_text, extracted, work / "setup")

    # Run the a21oi, the reference and the window's ends side by side
    low, high = FIRST_WINDOW
    print(f"running in {work}", flush=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        gate_run = pool.submit(run_gate, gate, work / "a21oi")
        reference = pool.submit(bench.capture, LONG_OFFSET, "reference")
        ends = [pool.submit(bench.capture, offset, f"{offset:+d}ps") for offset in (low, high)]
        bench.take_reference(reference.result())
        first = tuple(bench.verdict(end.result()) for end in ends)
        figures = gate_run.result()

    least = search(bench.judge, FIRST_WINDOW, first)
    figures.append(Figure(f"{label} rise_constraint", least * 1e-3, listed["rise_constraint"],
                          listed["fall_constraint"], "ns", SETUP_SHARE, SETUP_FLOOR))
    print(f"setup found in {bench.runs} runs", flush=True)

    for line in report_lines(figures):
        print(line)
    seconds = time.monotonic() - started
    differing = [figure.name for figure in figures if not figure.agrees()]
    blind = [figure.name for figure in figures if not figure.swap_caught()]
    print(f"{len(figures)} figures in {seconds:.0f} s: {len(figures) - len(differing)} agree, "
          f"{len(differing)} differ, {len(blind)} cannot tell their edges apart", flush=True)
    return not differing and not blind


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.second")
    parser.add_argument("--lib", default=str(ROOT / "lib" / "ep12__tt_025C_1v80.lib"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "second"))
    args = parser.parse_args(argv)
    try:
        agreed = second(args.lib, args.extracted, args.work)
    except (SecondError, liberty.LibertyError) as error:
        print(f"second: {error}", file=sys.stderr)
        return 1
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
