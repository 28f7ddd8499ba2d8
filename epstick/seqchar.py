# Flip-flop characterisation

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from epstick import charbase as ch
from epstick import logic, spice

# Constraint and pulse table axes (ns), from the delay tables' slews
CONSTRAINT_SLEWS = (ch.SLEWS[0], ch.SLEWS[3], ch.SLEWS[6])

# A capture passes when every output ends within 10% of VDD of its rail with a
# delay no more than 10% above the one at a long offset. An output that must
# stand passes when it never moves more than 10% of VDD.
PUSH_OUT = 1.10
SETTLED_SHARE = 0.10

# Search for the least passing offset, to 1 ps. Each transient also gives a
# margin, the log of the worst output's push-out (or glitch) over its limit.
# The margin is smooth near the limit, so the search steps to where a line
# through two margins crosses zero instead of halving, and its first step
# follows the slope of the margins at the point before. Without a margin it
# walks from the guess towards the missing side in steps that double from
# 4 ps for a guess from three neighbours, 16 ps from one and 64 ps from none
# or from the longer step of the ramps, at most 10 times. A grid point takes
# at most 60 transients. A transient whose outputs end at the wrong rails
# gives no margin, and the search halves there.
RESOLUTION = 1e-12
FIRST_STEPS = {"near": 4e-12, "next": 16e-12, "far": 64e-12}
MOST_WIDENINGS = 10
MOST_STEPS = 60
NO_MARGIN = 1e3
LEAST_SHARE = 1e-4

# First guess of each table (s). A pulse is guessed to grow by three quarters
# of its ramp's growth, because the triangle of two long ramps must still
# cross the inputs' thresholds.
FIRST_GUESS = {"setup": 0.0, "hold": 0.0, "recovery": 0.0, "removal": 0.0, "pulse": 0.4e-9}
PULSE_SHARE = 0.75

# Transient timing (s): quiet time before the first edge, the offset of a
# reference beyond its ramps, and the run past the last edge in delays
QUIET = 0.1e-9
LONG = 1.5e-9
SETTLE_DELAYS = 2.0
CAPTURE_SETTLE = 3e-9
LOAD_SETTLE = 25e-9          # s per pF of load
SMALLEST_STEP = 20e-12
# At 1/150 the setup of ep12_dfbbp_1 (issue 27) at 10 ps slews read 100.9 ps
# where the fine deck of epstick.second finds 104 ps; at 1/600 it reads 102.4 ps
STEPS_PER_RUN = 600

# A delay table's transient steps at most a tenth of the output slew that its
# load gives a _1 output (about 40 ps and 10 ps per fF). At the 20 ps steps of
# the constraint runs a 40 ps slew reads 4 ps long. The combinational decks'
# error control was tried here too, and took ep12_dfbbp_1's ss deck from 73 s
# to 137 s.
LAUNCH_STEP = 4e-12
LAUNCH_STEP_PER_LOAD = 1e-9   # s per pF

# Codes a grid point reports
FOUND, NO_FAILURE, NO_PASS, TOO_MANY = 0, 1, 2, 3
FLAG_TEXT = {NO_FAILURE: "the window holds no failure", NO_PASS: "the window holds no pass",
             TOO_MANY: f"no result within {MOST_STEPS} transients"}

# Liberty names of the constraint kinds
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
                "removal": "removal_rising", "pulse": "min_pulse_width"}
EDGE_NAMES = ("fall", "rise")


class FlopError(ch.CharacterizeError):
    pass


@dataclass
class Control:
    pin: str
    active: int                # the level that asserts it


@dataclass
class Race:
    # Two edges at an offset x = t(second) - t(first), 50% to 50%
    kind: str
    pin: str                   # the constrained pin
    edge: int                  # the constrained pin's edge: 1 rise, 0 fall
    start: dict
    stored: int
    events: tuple              # ((pin, level), (pin, level))
    timed: int = None          # the event that output delays count from; None: outputs stand
    expect: dict = field(default_factory=dict)

    def slew_pins(self):
        return [pin for pin, _ in self.events]


@dataclass
class Launch:
    # One input edge from a stored state, for a delay table
    pin: str
    start: dict
    stored: int
    level: int
    switching: dict            # output: its new level


@dataclass
class FlopModel:
    name: str
    ports: list
    directions: dict
    function: dict
    flipflop: dict
    area: float
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    data: str = ""             # the pin that next_state follows in normal operation
    clock: str = ""
    captures: list = field(default_factory=list)     # every pin that next_state reads
    next_state: tuple = None   # its parsed function
    scan_in: str = None
    scan_enable: str = None    # high selects scan_in
    clear: Control = None
    preset: Control = None
    both: tuple = None         # stored values shown while clear and preset are both asserted

    @property
    def powers(self):
        return [name for name in self.ports if name in ch.POWERS]

    @property
    def grounds(self):
        return [name for name in self.ports if name in ch.GROUNDS]

    @property
    def controls(self):
        return [control for control in (self.clear, self.preset) if control]

    def released(self):
        return {control.pin: 1 - control.active for control in self.controls}

    def forced(self, levels):
        # Value forced by clear and preset: 0, 1, "both" or None
        clear = self.clear and levels[self.clear.pin] == self.clear.active
        preset = self.preset and levels[self.preset.pin] == self.preset.active
        if clear and preset:
            return "both"
        if clear:
            return 0
        if preset:
            return 1
        return None

    def shown(self, levels, stored):
        # Output levels of a state
        forced = self.forced(levels)
        if forced == "both":
            if self.both is None:
                return None
            states = {"IQ": bool(self.both[0]), "IQN": bool(self.both[1])}
        else:
            value = stored if forced is None else forced
            states = {"IQ": bool(value), "IQN": not value}
        return {output: int(logic.evaluate(logic.parse(self.function[output]), states))
                for output in self.outputs}

    def captured(self, levels):
        # Value that a rising clock stores from these levels
        values = {pin: bool(levels[pin]) for pin in self.captures}
        return int(logic.evaluate(self.next_state, values))

    def step(self, levels, stored, pin, level):
        # Move one pin and store as Liberty's ff does
        after = dict(levels, **{pin: level})
        forced = self.forced(after)
        if forced is not None:
            return after, forced
        if pin == self.clock and levels[pin] == 0 and level == 1:
            return after, self.captured(levels)
        return after, stored


# Model

CLEAR_PRESET_LEVELS = {"L": 0, "H": 1}


def control_of(text, inputs, key):
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", text or "")
    if not match or match.group(2) not in inputs:
        raise FlopError(f"FLIPFLOP {key} is {text!r}; only a single input or its inverse "
                        f"is characterised")
    return Control(match.group(2), 0 if match.group(1) else 1)


def reads_pin(tree, pins, fixed, pin, inverted=False):
    # Whether the function, with the fixed levels, is pin (or its inverse) in every state
    free = [name for name in pins if name not in fixed]
    return all(logic.evaluate(tree, dict(state, **fixed)) == (state[pin] != inverted)
               for state in logic.states(free))


def read_next_state(cell, text, reserved):
    # Take next_state as one data pin, or as a scan multiplexer whose enable
    # selects the scan input when high
    try:
        tree = logic.parse(text or "")
    except logic.FunctionError as error:
        raise FlopError(f"{cell.name}: next_state {text!r} cannot be read: {error}") from error
    read = logic.pins(tree)
    unknown = read - set(cell.inputs)
    if unknown:
        raise FlopError(f"{cell.name}: next_state {text!r} reads {', '.join(sorted(unknown))}, "
                        f"which is no input")
    pins = [pin for pin in cell.inputs if pin in read]
    cell.next_state, cell.captures = tree, pins
    if len(pins) == 1 and reads_pin(tree, pins, {}, pins[0]):
        cell.data = pins[0]
    elif len(pins) == 1 and reads_pin(tree, pins, {}, pins[0], inverted=True):
        raise FlopError(f"{cell.name}: next_state {text!r} is inverted; only a plain data pin "
                        f"is characterised")
    elif len(pins) == 3:
        for select in pins:
            others = [pin for pin in pins if pin != select]
            for data, scan in (others, others[::-1]):
                if (reads_pin(tree, pins, {select: False}, data)
                        and reads_pin(tree, pins, {select: True}, scan)):
                    cell.data, cell.scan_in, cell.scan_enable = data, scan, select
    if not cell.data:
        raise FlopError(f"{cell.name}: next_state {text!r} is neither a single input nor a scan "
                        f"multiplexer of two inputs; only those are characterised")
    clash = set(pins) & reserved
    if clash:
        raise FlopError(f"{cell.name}: next_state {text!r} reads {', '.join(sorted(clash))}, "
                        f"the clock, clear or preset")


def flop_model(name, ports, directions, function, flipflop, area):
    inputs = [pin for pin in ports if directions[pin] == "INPUT"]
    outputs = [pin for pin in ports if directions[pin] == "OUTPUT"]
    cell = FlopModel(name, ports, directions, function, flipflop, area, inputs, outputs)
    clock = control_of(flipflop.get("clocked_on"), inputs, "clocked_on")
    if not clock.active:
        raise FlopError(f"{name}: clocked_on {flipflop['clocked_on']!r} is a falling edge; "
                        f"only rising edges are characterised")
    cell.clock = clock.pin
    if "clear" in flipflop:
        cell.clear = control_of(flipflop["clear"], inputs, "clear")
    if "preset" in flipflop:
        cell.preset = control_of(flipflop["preset"], inputs, "preset")
    controls = {control.pin for control in cell.controls}
    read_next_state(cell, flipflop.get("next_state"), controls | {cell.clock})
    others = set(inputs) - {cell.clock} - set(cell.captures) - controls
    if others:
        raise FlopError(f"{name}: inputs {', '.join(sorted(others))} are neither clock, data, "
                        f"clear nor preset")
    levels = [flipflop.get(key) for key in ("clear_preset_var1", "clear_preset_var2")]
    if all(level in CLEAR_PRESET_LEVELS for level in levels):
        cell.both = tuple(CLEAR_PRESET_LEVELS[level] for level in levels)
    for output in outputs:
        try:
            pins = logic.pins(logic.parse(function[output]))
        except (KeyError, logic.FunctionError) as error:
            raise FlopError(f"{name}: no readable function of {output}: {error}") from error
        if not pins <= {"IQ", "IQN"}:
            raise FlopError(f"{name}: the function of {output} reads "
                            f"{', '.join(sorted(pins - {'IQ', 'IQN'}))}, not IQ or IQN")
        if cell.scan_enable is not None:
            scan_output(cell, output)
    return cell


def model_of(source, area):
    return flop_model(source.name, list(source.ports), dict(source.directions),
                      dict(source.function), dict(source.flipflop), area)


# Benches of a flip-flop

def base_levels(cell, **changes):
    # Release clear and preset, hold clock and data low
    levels = {pin: 0 for pin in cell.inputs}
    levels.update(cell.released())
    levels.update(changes)
    return levels


def launches(cell):
    # Clock edges capturing either level, clear and preset at every clock and data level
    found = []
    for level in (1, 0):
        start = base_levels(cell, **{cell.data: level})
        found.append(launch(cell, cell.clock, start, 1 - level, 1))
    for control in cell.controls:
        forced = 1 if control is cell.preset else 0
        for clock in (0, 1):
            for data in (0, 1):
                start = base_levels(cell, **{cell.clock: clock, cell.data: data})
                found.append(launch(cell, control.pin, start, 1 - forced, control.active))
    return found


def launch(cell, pin, start, stored, level):
    before = cell.shown(start, stored)
    after = cell.shown(*cell.step(start, stored, pin, level))
    switching = {output: after[output] for output in cell.outputs
                 if after[output] != before[output]}
    if not switching:
        raise FlopError(f"{cell.name}: {pin} to {level} from {start} switches no output")
    return Launch(pin, start, stored, level, switching)


def deciding_sides(cell, pin):
    # Levels of the other pins of next_state under which pin decides it
    others = [name for name in cell.captures if name != pin]
    found = []
    for state in logic.states(others):
        side = {name: int(level) for name, level in state.items()}
        if cell.captured(dict(side, **{pin: 0})) != cell.captured(dict(side, **{pin: 1})):
            found.append(side)
    return found


def moving_sides(cell, pin, edge):
    # The first side state for each way an edge of pin moves the captured value
    kept = {}
    for side in deciding_sides(cell, pin):
        move = (cell.captured(dict(side, **{pin: 1 - edge})),
                cell.captured(dict(side, **{pin: edge})))
        kept.setdefault(move, side)
    return list(kept.values())


def races(cell):
    # Every constraint bench, each from a stored value that the other order of
    # its two edges would leave different, with an output switching if it can.
    # Races of one kind and edge follow each other, so that a table can start
    # from the one before it (see chain_key).
    found = []
    clock, data = cell.clock, cell.data
    for edge in (1, 0):
        for kind in ("setup", "hold"):
            for pin in cell.captures:
                for side in moving_sides(cell, pin, edge):
                    start = base_levels(cell, **dict(side, **{pin: 1 - edge}))
                    if kind == "setup":
                        found.append(race(cell, kind, pin, edge, start, cell.captured(start),
                                          ((pin, edge), (clock, 1)), 1))
                    else:
                        stored = cell.captured(dict(start, **{pin: edge}))
                        found.append(race(cell, kind, pin, edge, start, stored,
                                          ((clock, 1), (pin, edge)), 0))
    for control in cell.controls:
        forced = 1 if control is cell.preset else 0
        start = base_levels(cell, **{control.pin: control.active, data: 1 - forced})
        release = (control.pin, 1 - control.active)
        found.append(race(cell, "recovery", control.pin, 1 - control.active, start, forced,
                          (release, (clock, 1)), 1))
        found.append(race(cell, "removal", control.pin, 1 - control.active, start, forced,
                          ((clock, 1), release), None))
    for edge in (1, 0):
        for level in (1, 0):
            start = base_levels(cell, **{clock: 1 - edge, data: level})
            found.append(race(cell, "pulse", clock, edge, start, 1 - level,
                              ((clock, edge), (clock, 1 - edge)), 0 if edge else 1))
    for control in cell.controls:
        forced = 1 if control is cell.preset else 0
        pulse = ((control.pin, control.active), (control.pin, 1 - control.active))
        for level in (0, 1):
            for other in (0, 1):
                start = base_levels(cell, **{clock: level, data: other})
                found.append(race(cell, "pulse", control.pin, control.active, start, 1 - forced,
                                  pulse, 0))
    return found


def chain_key(cell, item):
    # Races with one key start from the results of the race before them. The
    # data pin and the scan input share a key, because their paths through the
    # multiplexer are alike. The scan enable's two side states differ by more
    # than 64 ps at tt, so each starts afresh.
    if item.kind in ("setup", "hold") and item.pin in (cell.data, cell.scan_in):
        return (item.kind, cell.data, item.edge)
    if item.kind in ("setup", "hold"):
        return (item.kind, item.pin, item.edge, tuple(sorted(item.start.items())))
    return (item.kind, item.pin, item.edge)


def race(cell, kind, pin, edge, start, stored, events, timed):
    levels, value = start, stored
    for event_pin, level in events:
        levels, value = cell.step(levels, value, event_pin, level)
    expect = cell.shown(levels, value)
    item = Race(kind, pin, edge, start, stored, events, timed, expect)
    before = cell.shown(start, stored)
    if timed is None and expect != before:
        raise FlopError(f"{cell.name}: the {kind} bench of {pin} moves an output it should hold")
    if timed is not None and expect == before:
        raise FlopError(f"{cell.name}: the {kind} bench of {pin} switches no output")
    return item


def unselected(cell, levels):
    # The data pin that the scan enable leaves out, or None
    if cell.scan_enable is None:
        return None
    return cell.data if levels[cell.scan_enable] else cell.scan_in


def leakage_states(cell):
    # Every input vector with each value it can store. The data pin that the
    # scan enable leaves out is held low, to halve a scan flip-flop's states,
    # because each state costs two operating points and two resets.
    found = []
    for state in logic.states(cell.inputs):
        levels = {pin: int(level) for pin, level in state.items()}
        if unselected(cell, levels) and levels[unselected(cell, levels)]:
            continue
        forced = cell.forced(levels)
        if forced == "both":
            if cell.both is not None:
                found.append((levels, 0))
        elif forced is None:
            found += [(levels, 0), (levels, 1)]
        else:
            found.append((levels, forced))
    return found


def capacitance_states(cell):
    # Move each input from the base state and from one other, a pin of
    # next_state where it decides the captured value
    found = []
    for pin in cell.inputs:
        if pin in cell.captures:
            side = deciding_sides(cell, pin)[0]
            starts = [(base_levels(cell, **side), 0),
                      (base_levels(cell, **dict(side, **{cell.clock: 1})), 0)]
        elif pin == cell.clock:
            starts = [(base_levels(cell), 0), (base_levels(cell, **{cell.data: 1}), 0)]
        else:
            starts = [(base_levels(cell), 0), (base_levels(cell), 1)]
        found += [(pin, levels, stored) for levels, stored in starts]
    return found


def clock_power_states(cell):
    # Hold the selected data pin at the stored value, in both modes of a scan flip-flop
    modes = [{}] if cell.scan_enable is None else [{cell.scan_enable: 0}, {cell.scan_enable: 1}]
    found = []
    for mode in modes:
        for level in (0, 1):
            levels = base_levels(cell, **mode)
            selected = cell.scan_in if mode.get(cell.scan_enable) else cell.data
            found.append((dict(levels, **{selected: level}), level))
    return found


def when_text(cell, levels, stored=None):
    text = ch.when_text({pin: bool(level) for pin, level in levels.items()})
    if stored is None:
        return text
    shown = cell.shown(levels, stored)
    return text + "&" + ch.when_text({output: bool(level) for output, level in shown.items()})


# Deck

def ramp_of(slew):
    # Full ramp (s) of a 20% to 80% slew (ns)
    return ch.ramp_of(slew) * 1e-9


def internal_nodes(path, cell):
    # Collect the subcircuit's inner nets
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(rf"^\.subckt\s+{cell.name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FlopError(f"{path}: no .subckt {cell.name}")
    nodes = set()
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        count = {"X": 4, "M": 4, "C": 2, "R": 2, "D": 2}.get(kind)
        if count is None:
            raise FlopError(f"{path}: cannot read the line {line.strip()!r}")
        nodes.update(words[1:1 + count])
    ports = {port.upper() for port in cell.ports}
    found = sorted(node for node in nodes if node.upper() not in ports)
    bad = [node for node in found if not re.fullmatch(r"[A-Za-z_]\w*", node)]
    if bad:
        raise FlopError(f"{path}: nets {', '.join(bad)} cannot be given initial conditions")
    if not found:
        raise FlopError(f"{path}: {cell.name} has no inner net to store a state")
    return found


def number(value):
    return f"{value:.6g}"


class FlopDeck:
    def __init__(self, cell, corner, netlist):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        self.nodes = internal_nodes(self.netlist, cell)
        self.lines = []
        self.expected = []
        self.states = {}
        self.state_count = 0

    # Writing helpers

    def expect(self, name, expression):
        self.expected.append(name)
        self.lines.append(f'echo "{name} = $&{expression}"')

    def volts(self, level):
        return number(self.corner.vdd if level else 0.0)

    def source(self, pin):
        return f"v{pin.lower()}"

    def constant(self, pin, level):
        volts = self.volts(level)
        return f"alter @{self.source(pin)}[pwl] = [ 0 {volts} 1 {volts} ]"

    def loads(self, load):
        return [f"alter cload_{output.lower()} = {number(load * 1e-12)}"
                for output in self.cell.outputs]

    def supply(self):
        return " + ".join(f"i(vsup_{name.lower()})" for name in self.cell.powers)

    def header(self):
        cell, vdd = self.cell, self.corner.vdd
        params = " ".join(f"ic_{node}=0" for node in self.nodes)
        nodes = " ".join(name.lower() for name in cell.ports)
        conditions = " ".join(f"v(xdut.{node})={{ic_{node}}}" for node in self.nodes)
        lines = [f"* {cell.name} sequential characterisation at {self.corner.name}"]
        lines += spice.model_lines(self.corner)
        lines += [f".include {self.netlist}", f".param {params}", f"xdut {nodes} {cell.name}"]
        lines += [f"vsup_{name.lower()} {name.lower()} 0 {vdd:g}" for name in cell.powers]
        lines += [f"vsup_{name.lower()} {name.lower()} 0 0" for name in cell.grounds]
        lines += [f"{self.source(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        lines += [f"cload_{output.lower()} {output.lower()} 0 1f" for output in cell.outputs]
        lines += [f".nodeset {conditions}", f".ic {conditions}", ".option noinit"]
        return lines

    # Stored states

    def capture_state(self):
        for node in self.nodes:
            self.lines += [f"let icv = v(xdut.{node})", f"alterparam ic_{node} = $&icv"]

    def enter(self, levels, stored, leakage=None):
        # Set the inner nets of a stored state, unless they are set already. An
        # operating point with clear or preset asserted stores the value, and a
        # second one from there with the state's own levels gives the nets.
        key = (tuple(sorted(levels.items())), stored)
        if self.states.get("current") == key and leakage is None:
            return
        cell = self.cell
        shown = cell.shown(levels, stored)
        if shown is None:
            raise FlopError(f"{cell.name}: outputs unknown in {levels}")
        forcing = dict(levels)
        if cell.forced(levels) is None:
            control = cell.preset if stored else cell.clear
            if control is None:
                raise FlopError(f"{cell.name}: no {'preset' if stored else 'clear'} to store "
                                f"{stored} with")
            forcing[control.pin] = control.active
        index = self.state_count
        self.state_count += 1
        self.lines.append(f"* state {index}: {when_text(cell, levels)}, stored {stored}")

        # Drop the transients' short save list, so that the operating points keep every net
        self.lines.append("delete all")
        self.lines += [self.constant(pin, level) for pin, level in forcing.items()]
        self.lines.append("op")
        self.capture_state()
        self.lines += ["destroy all", "reset"]
        self.lines += [self.constant(pin, level) for pin, level in levels.items()]
        self.lines.append("op")
        self.capture_state()
        for output in cell.outputs:
            self.lines.append(f"let stv = v({output.lower()})")
            self.expect(f"s{index}{output.lower()}", "stv")
        if leakage is not None:
            self.lines.append(f"let stv = -({self.supply()}) * {self.corner.vdd:g} * 1e9")
            self.expect(leakage, "stv")
        self.lines += ["destroy all", "reset", self.saved()]
        self.states["current"] = key
        self.states[index] = shown

    # Transients

    def run(self, stop_expression, step=None):
        self.lines.append(f"let stop = {stop_expression}")
        if step is None:
            self.lines += [f"let tmax = stop / {STEPS_PER_RUN}",
                           f"if tmax lt {SMALLEST_STEP:g}", f"  let tmax = {SMALLEST_STEP:g}",
                           "end"]
        else:
            self.lines.append(f"let tmax = {step:g}")
        self.lines += ["tran $&tmax $&stop", "let ntran = ntran + 1",
                       "let tend = stop - 1e-12"]

    def edge_points(self, pin, start_level, edges):
        # Write a source's PWL from (50% time, ramp, level) edges
        volts = {level: self.volts(level) for level in (0, 1)}
        lines, points = [], [f"0 {volts[start_level]}"]
        level = start_level
        for count, (middle, ramp, new) in enumerate(edges):
            lines += [f"let pa{count} = {middle} - {ramp} / 2",
                      f"let pb{count} = {middle} + {ramp} / 2"]
            points += [f"$&pa{count} {volts[level]}", f"$&pb{count} {volts[new]}"]
            level = new
        lines.append(f"alter @{self.source(pin)}[pwl] = [ {' '.join(points)} ]")
        return lines

    def pulse_points(self, pin, start_level, new):
        # A pulse of width x; one shorter than its ramp is the triangle of its two ramps
        low, high = self.volts(start_level), self.volts(new)
        swing = f"({self.corner.vdd:g} * {new - start_level})"
        return ["if x gt ramp1",
                "  let pa0 = t1 - ramp1 / 2", "  let pb0 = t1 + ramp1 / 2",
                "  let pa1 = t2 - ramp1 / 2", "  let pb1 = t2 + ramp1 / 2",
                f"  alter @{self.source(pin)}[pwl] = [ 0 {low} $&pa0 {low} $&pb0 {high} "
                f"$&pa1 {high} $&pb1 {low} ]",
                "else",
                "  let pa0 = t1 - ramp1 / 2", "  let pb0 = t1 + x / 2",
                f"  let peak = {low} + {swing} * x / ramp1", "  let pa1 = t2 + ramp1 / 2",
                f"  alter @{self.source(pin)}[pwl] = [ 0 {low} $&pa0 {low} $&pb0 $&peak "
                f"$&pa1 {low} ]",
                "end"]

    def race_edges(self, item):
        # Place both edges at offset x, the earlier one after the quiet time
        (pin1, level1), (pin2, level2) = item.events
        self.lines += ["let t1 = quiet + ramp1 / 2",
                       "if ramp2 / 2 - x gt ramp1 / 2", "  let t1 = quiet + ramp2 / 2 - x", "end",
                       "let t2 = t1 + x",
                       "let tlast = t1 + ramp1 / 2",
                       "if t2 + ramp2 / 2 gt tlast", "  let tlast = t2 + ramp2 / 2", "end"]
        if pin1 == pin2:
            self.lines += self.pulse_points(pin1, item.start[pin1], level1)
        else:
            self.lines += self.edge_points(pin1, item.start[pin1], [("t1", "ramp1", level1)])
            self.lines += self.edge_points(pin2, item.start[pin2], [("t2", "ramp2", level2)])

    def ends(self, item):
        # Read every output at the end; ok while each is near its rail
        band = SETTLED_SHARE * self.corner.vdd
        for output in item.expect:
            name = output.lower()
            self.lines.append(f"meas tran fin{name} find v({name}) at=$&tend")
        near = " and ".join(f"abs(fin{output.lower()} - {self.volts(level)}) lt {band:g}"
                            for output, level in item.expect.items())
        self.lines.append(f"let ok = {near}")

    def judge(self, item):
        # Leave ok at 1 if the race passes, else 0, and gm at its margin
        self.ends(item)
        self.lines.append(f"let gm = {NO_MARGIN:g}")
        if item.timed is None:
            band = SETTLED_SHARE * self.corner.vdd
            spans = []
            self.lines.append("let worst = 0")
            for output in item.expect:
                name = output.lower()
                self.lines += [f"meas tran top{name} max v({name})",
                               f"meas tran bot{name} min v({name})",
                               f"if (top{name} - bot{name}) / {band:g} gt worst",
                               f"  let worst = (top{name} - bot{name}) / {band:g}", "end"]
                spans.append(f"top{name} - bot{name} le {band:g}")
            self.margin("worst", 1.0)
            self.lines.append(f"let ok = ok and {' and '.join(spans)}")
            return
        timed = "t1" if item.timed == 0 else "t2"
        self.lines += ["if ok", "  let worst = -1"]
        for output in item.expect:
            name = output.lower()
            self.lines += [f"  meas tran c{name} when v({name})={self.corner.vdd / 2:g} cross=last",
                           f"  if (c{name} - {timed}) / ref{name} - 1 gt worst",
                           f"    let worst = (c{name} - {timed}) / ref{name} - 1", "  end"]
        delays = " and ".join(f"c{output.lower()} - {timed} le {PUSH_OUT:g} * ref{output.lower()}"
                              for output in item.expect)
        self.margin("worst", PUSH_OUT - 1)
        self.lines += [f"  let ok = {delays}", "end"]

    def margin(self, worst, limit):
        # Log of the worst share over its limit, where the outputs end right
        self.lines += ["if ok",
                       f"  if {worst} lt {LEAST_SHARE:g}", f"    let {worst} = {LEAST_SHARE:g}", "  end",
                       f"  let gm = ln({worst}) - ln({limit:g})", "end"]

    def race_transient(self, item):
        self.race_edges(item)
        self.run("tlast + settle")
        self.judge(item)
        self.lines.append("destroy all")

    def reference(self, item, tag):
        # Run the race at a long offset for its delays, which set the settle time
        self.lines += [f"let x = ramp1 / 2 + ramp2 / 2 + {LONG:g}", "let settle = 0"]
        self.lines += [f"let ref{output.lower()} = 1" for output in item.expect]
        self.race_edges(item)
        self.run(f"tlast + {CAPTURE_SETTLE:g}")
        self.ends(item)
        timed = "t1" if item.timed == 0 else "t2"
        settle = f"{SETTLE_DELAYS:g} * ref{{0}} + {QUIET:g}"
        self.lines.append("if ok")
        for output in item.expect:
            name = output.lower()
            self.lines += [f"  meas tran c{name} when v({name})={self.corner.vdd / 2:g} cross=last",
                           f"  let ref{name} = c{name} - {timed}",
                           f"  if ref{name} gt slowest", f"    let slowest = ref{name}", "  end",
                           f"  if {settle.format(name)} gt settle",
                           f"    let settle = {settle.format(name)}", "  end"]
        self.lines += ["end", "destroy all"]
        self.expect(f"{tag}ok", "ok")
        for output in item.expect:
            self.expect(f"{tag}{output.lower()}", f"ref{output.lower()}")

    def search(self, item, tag, first_step):
        # Find the least passing offset near guess, to RESOLUTION. Walk from
        # the guess until a pass and a failure are both found, then narrow
        # the window where the margins cross zero, or halve it where they do
        # not help. Each step lands just past the crossing on the side that
        # did not move last, so that a good line closes the window at once.
        half = RESOLUTION / 2
        self.lines += [
            "let x = guess", f"let wstep = {first_step:g}", "let look = 0", "let hiok = 0",
            "let lo = guess", "let hi = guess", f"let glo = {NO_MARGIN:g}",
            f"let ghi = {NO_MARGIN:g}", "let xp = guess", f"let gp = {NO_MARGIN:g}",
            "let lp = guess", "let hp = guess", f"let glp = {NO_MARGIN:g}",
            f"let ghp = {NO_MARGIN:g}",
            "let grow = 0", "let flag = 0", "let steps = 0", "let wide = 0", "let wider = 0",
            "let side = 0", "let busy = 1",
            "while busy"]
        if item.kind == "pulse":
            self.lines.append("if x gt 0")
            self.race_transient(item)
            self.lines += ["else", "let ok = 0", f"let gm = {NO_MARGIN:g}", "end"]
        else:
            self.race_transient(item)
        self.lines += [
            "let steps = steps + 1",
            "if ok",
            "  let hp = hi", "  let ghp = ghi",
            "  let hi = x", "  let ghi = gm", "  let hiok = 1", "  let side = 1",
            "else",
            "  let lp = lo", "  let glp = glo",
            "  let lo = x", "  let glo = gm", "  let look = 1", "  let side = 0",
            "end",
            "let next = 0",

            # Walk towards the missing side, or along the line of two margins
            "if look eq 0 or hiok eq 0",
            "  let grow = grow + 1",
            "  let dir = 1 - 2 * hiok",
            "  let nx = x + dir * wstep",
            f"  if steps eq 1 and slope lt 0 and gm lt {NO_MARGIN:g}",
            f"    let jump = -dir * gm / slope + {half:g}",
            "    if jump gt 0 and jump lt 4 * wstep", "      let nx = x + dir * jump", "    end",
            "  end",
            f"  if steps gt 1 and gp lt {NO_MARGIN:g} and gm lt {NO_MARGIN:g} and gp ne gm",
            "    let jump = -dir * gm * (x - xp) / (gm - gp)",
            "    if jump gt 0",
            f"      let jump = 1.1 * jump + {RESOLUTION:g}",
            "      if jump gt 4 * wstep", "        let jump = 4 * wstep", "      end",
            "      let nx = x + dir * jump",
            "    end",
            "  end",
            "  let wstep = 2 * wstep",
            "  let xp = x", "  let gp = gm", "  let x = nx", "  let next = 1",
            "end",

            # Narrow the window
            f"if next eq 0 and hi - lo gt {RESOLUTION * 1.001:g}",
            "  let width = hi - lo",
            "  let nx = (lo + hi) / 2",
            "  let cross = nx",
            f"  if glo lt {NO_MARGIN:g} and ghi lt {NO_MARGIN:g}",
            "    let cross = lo + width * glo / (glo - ghi)",
            "  else",
            f"    if side eq 1 and ghi lt {NO_MARGIN:g} and ghp lt {NO_MARGIN:g} and ghi ne ghp",
            "      let cross = hi - ghi * (hi - hp) / (ghi - ghp)",
            "    end",
            f"    if side eq 0 and glo lt {NO_MARGIN:g} and glp lt {NO_MARGIN:g} and glo ne glp",
            "      let cross = lo - glo * (lo - lp) / (glo - glp)",
            "    end",
            "  end",
            f"  if width gt {2 * RESOLUTION:g} and (wider eq 0 or width le wider / 2)",
            f"    let nx = cross + {half:g} * (1 - 2 * side)",
            f"    if nx lt lo + {half:g}", f"      let nx = lo + {half:g}", "    end",
            f"    if nx gt hi - {half:g}", f"      let nx = hi - {half:g}", "    end",
            "  end",
            "  let wider = wide", "  let wide = width",
            "  let xp = x", "  let gp = gm", "  let x = nx", "  let next = 1",
            "end",
            "if next eq 0", "  let busy = 0", "end",
            f"if busy and grow gt {MOST_WIDENINGS}",
            f"  let flag = {NO_FAILURE} + look * {NO_PASS - NO_FAILURE}",
            "  let busy = 0",
            "end",
            f"if busy and steps ge {MOST_STEPS}",
            f"  let flag = {TOO_MANY}", "  let busy = 0",
            "end",
            "end",

            # Keep the slope of the margins for the next point's first step
            f"if glo lt {NO_MARGIN:g} and ghi lt {NO_MARGIN:g} and hi gt lo and ghi lt glo",
            "  let slope = (ghi - glo) / (hi - lo)",
            "end"]
        self.expect(tag, "hi")
        self.expect(f"{tag}flag", "flag")
        self.expect(f"{tag}steps", "steps")

    # Benches

    def races_block(self, items, only=None):
        # Search every grid point of each race, or the one that only names
        previous = None
        for index, item in enumerate(items):
            self.enter(item.start, item.stored)
            self.lines.append(f"* race {index}: {item.kind} of {item.pin} "
                              f"{EDGE_NAMES[item.edge]}")
            self.lines += [self.constant(pin, level) for pin, level in item.start.items()]
            self.lines += self.loads(ch.LOADS[0]) + ["let slope = 0"]
            same = item.events[0][0] == item.events[1][0]
            table = chain_key(self.cell, item)
            again, previous = table == previous, table
            rows = [0] if same else range(len(CONSTRAINT_SLEWS))
            for column, related in enumerate(CONSTRAINT_SLEWS):
                for row in rows:
                    if only is not None and (row, column) != only:
                        continue
                    own = ramp_of(related if same else CONSTRAINT_SLEWS[row])
                    ramps = [own if pin == item.pin else ramp_of(related)
                             for pin in item.slew_pins()]
                    self.lines += [f"let ramp1 = {ramps[0]:g}", f"let ramp2 = {ramps[1]:g}"]
                    if item.timed is None:
                        self.lines.append(f"let settle = {SETTLE_DELAYS:g} * slowest + "
                                          f"{QUIET:g}")
                    elif row == 0 or only is not None:
                        self.reference(item, f"r{index}j{column}")
                    if only is not None:
                        guess, nearness = f"{FIRST_GUESS[item.kind]:g}", "far"
                    elif again:
                        guess, nearness = f"v{row}{column}", "near"
                    else:
                        guess, nearness = self.guess(item, row, column)
                    first_step = FIRST_STEPS[nearness]
                    self.lines.append(f"let guess = {guess}")
                    point = column if same else row * len(CONSTRAINT_SLEWS) + column
                    self.search(item, f"k{index}p{point}", first_step)
                    self.lines.append(f"let v{row}{column} = hi")

    def guess(self, item, row, column):
        # Start from a neighbour's result, moved as the finished rows and columns
        # moved, and say how near it is likely to be
        if row == 0 and column == 0:
            return f"{FIRST_GUESS[item.kind]:g}", "far"
        if item.kind == "pulse":
            step = ramp_of(CONSTRAINT_SLEWS[column]) - ramp_of(CONSTRAINT_SLEWS[column - 1])
            return f"v0{column - 1} + {PULSE_SHARE * step:g}", "far"
        if row > 0 and column > 0:
            return f"v{row - 1}{column} + v{row}{column - 1} - v{row - 1}{column - 1}", "near"
        if row == 2 or column == 2:
            return self.along(row, column), "far"
        if column == 0:
            return f"v{row - 1}0", "next"
        return f"v0{column - 1}", "next"

    @staticmethod
    def along(row, column):
        # Carry the first step's change on in proportion to the ramps
        ramps = [ramp_of(slew) for slew in CONSTRAINT_SLEWS]
        share = (ramps[2] - ramps[1]) / (ramps[1] - ramps[0])
        first, second = ("v00", "v10") if column == 0 else ("v00", "v01")
        return f"{second} + ({second} - {first}) * {share:g}"

    def launches_block(self, items):
        vdd = self.corner.vdd
        mid, low, high = vdd * ch.DELAY_SHARE, vdd * ch.SLEW_LOW, vdd * ch.SLEW_HIGH
        for index, item in enumerate(items):
            self.enter(item.start, item.stored)
            self.lines.append(f"* launch {index}: {item.pin} to {item.level}")
            self.lines += [self.constant(pin, level) for pin, level in item.start.items()]
            pin = item.pin.lower()
            sense = "rise" if item.level else "fall"

            # Settle by the first point's delay
            self.lines.append(f"let base = {CAPTURE_SETTLE / SETTLE_DELAYS:g}")
            for point in range(len(ch.SLEWS) * len(ch.LOADS)):
                slew, load = ch.SLEWS[point // len(ch.LOADS)], ch.LOADS[point % len(ch.LOADS)]
                ramp = ramp_of(slew)
                self.lines += self.loads(load)
                self.lines += [f"let t1 = {QUIET + ramp / 2:g}", f"let ramp1 = {ramp:g}"]
                self.lines += self.edge_points(item.pin, item.start[item.pin],
                                               [("t1", "ramp1", item.level)])
                self.run(f"t1 + ramp1 / 2 + {SETTLE_DELAYS:g} * base + {LOAD_SETTLE * load:g}",
                         LAUNCH_STEP + LAUNCH_STEP_PER_LOAD * load)
                tag = f"a{index}p{point}"
                for output, level in item.switching.items():
                    name = output.lower()
                    edge = "rise" if level else "fall"
                    first, second = (low, high) if level else (high, low)
                    self.lines += [
                        f"meas tran d{name} trig v({pin}) val={mid:g} {sense}=1 "
                        f"targ v({name}) val={mid:g} {edge}=last",
                        f"meas tran s{name} trig v({name}) val={first:g} {edge}=last "
                        f"targ v({name}) val={second:g} {edge}=last"]
                    self.expect(f"{tag}d{name}", f"d{name}")
                    self.expect(f"{tag}s{name}", f"s{name}")
                if point == 0:
                    self.lines.append("let base = 0")
                    for output in item.switching:
                        name = output.lower()
                        self.lines += [f"if d{name} gt base", f"  let base = d{name}", "end"]
                self.lines.append("destroy all")

    def edge_pair(self, pin, start_level, slew, load, settle):
        # Move the pin and move it back, with time to settle after each
        ramp = ramp_of(slew)
        t1 = QUIET + ramp / 2
        t2 = t1 + ramp + settle
        stop = t2 + ramp + settle
        self.lines += self.loads(load)
        self.lines += [f"let t1 = {t1:g}", f"let t2 = {t2:g}", f"let ramp1 = {ramp:g}"]
        self.lines += self.edge_points(pin, start_level,
                                       [("t1", "ramp1", 1 - start_level),
                                        ("t2", "ramp1", start_level)])
        self.run(f"{stop:g}")
        return t1 - ramp / 2, t2 - ramp / 2, stop

    def capacitance_block(self, items):
        for index, (pin, levels, stored) in enumerate(items):
            self.enter(levels, stored)
            self.lines.append(f"* capacitance {index}: {pin}")
            self.lines += [self.constant(name, level) for name, level in levels.items()]
            first, second, stop = self.edge_pair(pin, levels[pin], ch.CAP_SLEW, ch.CAP_LOAD,
                                                 CAPTURE_SETTLE)
            current = f"i({self.source(pin)})"
            self.lines += [f"meas tran qa integ {current} from={first:g} to={second:g}",
                           f"meas tran qb integ {current} from={second:g} to={stop - 1e-12:g}"]
            self.expect(f"c{index}a", "qa")
            self.expect(f"c{index}b", "qb")
            self.lines.append("destroy all")

    def clock_power_block(self, items):
        for index, (levels, stored) in enumerate(items):
            self.enter(levels, stored)
            self.lines += [self.constant(name, level) for name, level in levels.items()]
            for slew_index, slew in enumerate(ch.SLEWS):
                self.lines.append(f"* clock power {index}, slew {slew:g} ns")
                first, second, stop = self.edge_pair(self.cell.clock, 0, slew, ch.LOADS[0],
                                                     CAPTURE_SETTLE)
                self.lines += [f"let supply = {self.supply()}",
                               f"meas tran qa integ supply from={first:g} to={second:g}",
                               f"meas tran qb integ supply from={second:g} to={stop - 1e-12:g}"]
                self.expect(f"w{index}s{slew_index}a", "qa")
                self.expect(f"w{index}s{slew_index}b", "qb")
                self.lines.append("destroy all")

    def leakage_block(self, items):
        for index, (levels, stored) in enumerate(items):
            self.enter(levels, stored, leakage=f"leak{index}")

    def start(self):
        self.lines, self.expected, self.states, self.state_count = [], [], {}, 0
        self.launch_items, self.race_items, self.capacitance_items = [], [], []
        self.power_items, self.leakage_items = [], []

    def text(self):
        cell = self.cell
        self.start()
        self.launch_items = launches(cell)
        self.race_items = races(cell)
        self.capacitance_items = capacitance_states(cell)
        self.power_items = clock_power_states(cell)
        self.leakage_items = leakage_states(cell)
        self.leakage_block(self.leakage_items)
        self.races_block(self.race_items)
        self.launches_block(self.launch_items)
        self.capacitance_block(self.capacitance_items)
        self.clock_power_block(self.power_items)
        return self.whole()

    def point_text(self, item, row, column):
        # Search one grid point of one race, from its first guess
        self.start()
        self.race_items = [item]
        self.races_block([item], only=(row, column))
        return self.whole()

    def whole(self):
        # Declare the loop's vectors before any analysis, so that they outlive every plot
        self.expect("transients", "ntran")
        names = ["ntran", "ok", "slowest", "guess", "x", "lo", "hi", "width", "look", "hiok",
                 "phase", "grow", "flag", "steps", "busy", "stop", "tmax", "tend", "t1", "t2",
                 "tlast", "ramp1", "ramp2", "next", "settle", "base", "gm", "worst", "wstep",
                 "glo", "ghi", "xp", "gp", "wide", "wider", "side", "dir", "nx", "jump", "cross",
                 "lp", "hp", "glp", "ghp", "slope"]
        names += [f"v{row}{column}" for row in range(len(CONSTRAINT_SLEWS))
                  for column in range(len(CONSTRAINT_SLEWS))]
        constants = [f"let {name} = 0" for name in names] + [f"let quiet = {QUIET:g}"]
        constants += [f"let ref{output.lower()} = 1" for output in self.cell.outputs]
        body = [".control", "set noaskquit", self.saved()] + constants + self.lines
        body += ["quit", ".endc", ".end"]
        return "\n".join(self.header() + body) + "\n"

    def saved(self):
        # A reset clears the save list, so it is given again after each
        return ch.save_line(self.cell)


# Results

@dataclass
class FlopTables:
    leakage: list              # (when, nW)
    capacitance: dict          # pin: (rise, fall) in pF
    arcs: list                 # (related, output, edge, {table: 49 values in ns})
    constraints: list          # (pin, related, kind, {edge: values in ns})
    clock_power: list          # (when, rise pJ, fall pJ), 7 values each


def check_states(deck, results):
    # Check each stored state's outputs
    vdd = deck.corner.vdd
    for index in range(deck.state_count):
        for output, level in deck.states[index].items():
            name = f"s{index}{output.lower()}"
            value = results.get(name)
            if value is None or not math.isfinite(value):
                raise FlopError(f"{deck.cell.name}: no level of {output} in state {index}")
            if abs(value - level * vdd) > SETTLED_SHARE * vdd:
                raise FlopError(f"{deck.cell.name}: state {index} shows {output} at {value:.3f} V "
                                f"where {level} is stored")


def reported(results, name):
    value = results.get(name)
    if value is None or not math.isfinite(value):
        raise FlopError(f"no figure {name}")
    return value


def point_value(deck, results, index, item, point, column):
    # Read one grid point's offset (ns), failing where its search found none
    if item.timed is not None and reported(results, f"r{index}j{column}ok") != 1:
        raise FlopError(f"{deck.cell.name}: the {item.kind} bench of {item.pin} fails at its "
                        f"long offset, so it has no reference delay")
    tag = f"k{index}p{point}"
    flag = round(reported(results, f"{tag}flag"))
    if flag != FOUND:
        text = FLAG_TEXT.get(flag, f"code {flag}")
        raise FlopError(f"{deck.cell.name} at {deck.corner.name}: {item.kind} of {item.pin} "
                        f"{EDGE_NAMES[item.edge]}, point {point}: {text} (stopped at "
                        f"{reported(results, tag) * 1e12:.0f} ps)")
    return reported(results, tag) * 1e9


def constraint_values(deck, results, index, item):
    # Read a race's nine points, or three of a pulse
    same = item.events[0][0] == item.events[1][0]
    size = len(CONSTRAINT_SLEWS)
    if same:
        return [point_value(deck, results, index, item, column, column)
                for column in range(size)]
    return [point_value(deck, results, index, item, point, point % size)
            for point in range(size * size)]


def slowest_of(lists):
    # Take each entry's largest over side states
    if not lists:
        raise FlopError("no side state to choose from")
    return [ch.slowest(list(values)) for values in zip(*lists)]


def tables(deck, results):
    cell, corner = deck.cell, deck.corner
    vdd = corner.vdd
    check_states(deck, results)

    # Leakage of every state
    leakage = []
    for index, (levels, stored) in enumerate(deck.leakage_items):
        leakage.append((when_text(cell, levels, stored),
                        ch.leakage_figure(results, f"leak{index}")))

    # Largest pin capacitance over states
    charges = {pin: ([], []) for pin in cell.inputs}
    for index, (pin, levels, _) in enumerate(deck.capacitance_items):
        first = abs(reported(results, f"c{index}a")) / vdd * 1e12
        second = abs(reported(results, f"c{index}b")) / vdd * 1e12
        rise, fall = (first, second) if levels[pin] == 0 else (second, first)
        charges[pin][0].append(rise)
        charges[pin][1].append(fall)
    capacitance = {pin: (ch.slowest(rises), ch.slowest(falls))
                   for pin, (rises, falls) in charges.items()}

    # Slowest side state of each table point
    grouped = {}
    for index, item in enumerate(deck.launch_items):
        for output, level in item.switching.items():
            name = output.lower()
            delays = [reported(results, f"a{index}p{point}d{name}") * 1e9
                      for point in range(len(ch.SLEWS) * len(ch.LOADS))]
            slews = [reported(results, f"a{index}p{point}s{name}") * 1e9
                     for point in range(len(ch.SLEWS) * len(ch.LOADS))]
            if min(delays) <= 0 or min(slews) <= 0:
                raise FlopError(f"{cell.name}: {item.pin} to {output} gives a delay or slew "
                                f"that is not positive")
            entry = grouped.setdefault((item.pin, output, level), ([], []))
            entry[0].append(delays)
            entry[1].append(slews)
    arcs = []
    for (pin, output, level), (delays, slews) in grouped.items():
        edge = EDGE_NAMES[level]
        arcs.append((pin, output, level, {f"cell_{edge}": slowest_of(delays),
                                          f"{edge}_transition": slowest_of(slews)}))

    # Largest constraint over races
    grouped = {}
    for index, item in enumerate(deck.race_items):
        key = (item.pin, item.kind)
        values = constraint_values(deck, results, index, item)
        grouped.setdefault(key, {}).setdefault(item.edge, []).append(values)
    constraints = []
    for (pin, kind), edges in grouped.items():
        related = pin if kind == "pulse" else cell.clock
        constraints.append((pin, related, kind,
                            {edge: slowest_of(lists) for edge, lists in sorted(edges.items())}))

    # Clock energy with data held
    clock_power = []
    for index, (levels, _) in enumerate(deck.power_items):
        rises = [-reported(results, f"w{index}s{slew}a") * vdd * 1e12
                 for slew in range(len(ch.SLEWS))]
        falls = [-reported(results, f"w{index}s{slew}b") * vdd * 1e12
                 for slew in range(len(ch.SLEWS))]
        held = {pin: level for pin, level in levels.items() if pin != cell.clock}
        clock_power.append((when_text(cell, held), rises, falls))
    return FlopTables(leakage, capacitance, arcs, constraints, clock_power)


def estimate(cell):
    # Weigh a deck by its tables, references and nine steps a grid point, to
    # start the longest first
    points = len(ch.SLEWS) * len(ch.LOADS)
    count = len(launches(cell)) * points
    for item in races(cell):
        same = item.events[0][0] == item.events[1][0]
        columns = len(CONSTRAINT_SLEWS)
        count += (columns if same else columns ** 2) * 9 + columns * (item.timed is not None)
    return count + len(capacitance_states(cell)) + len(ch.SLEWS) * len(clock_power_states(cell))


def measure_point(cell, corner, netlist, work_dir, item, row, column):
    # Measure one constraint at one grid point (ns)
    ch.check_netlist(netlist, cell)
    deck = FlopDeck(cell, corner, netlist)
    text = deck.point_text(item, row, column)
    results = spice.run(text, work_dir, [name.lower() for name in deck.expected])
    check_states(deck, results)
    same = item.events[0][0] == item.events[1][0]
    point = column if same else row * len(CONSTRAINT_SLEWS) + column
    return point_value(deck, results, 0, item, point, column)


def run_cell(cell, corner, netlist, work_dir):
    # Run the whole cell at one corner in one ngspice process
    ch.check_netlist(netlist, cell)
    deck = FlopDeck(cell, corner, netlist)
    text = deck.text()
    started = time.monotonic()
    results = spice.run(text, work_dir, [name.lower() for name in deck.expected], timeout=3600)
    seconds = time.monotonic() - started
    return tables(deck, results), seconds, round(results["transients"])


# Liberty

CONSTRAINT_TEMPLATE = "constraint_3_3"
PULSE_TEMPLATE = "pulse_3"
CLOCK_POWER_TEMPLATE = "power_7"


def templates():
    slews = ch.row_text(CONSTRAINT_SLEWS)
    return [f"    lu_table_template (\"{CONSTRAINT_TEMPLATE}\") {{",
            "        variable_1 : \"constrained_pin_transition\";",
            "        variable_2 : \"related_pin_transition\";",
            f"        index_1({slews});", f"        index_2({slews});", "    }",
            f"    lu_table_template (\"{PULSE_TEMPLATE}\") {{",
            "        variable_1 : \"related_pin_transition\";",
            f"        index_1({slews});", "    }",
            f"    power_lut_template (\"{CLOCK_POWER_TEMPLATE}\") {{",
            "        variable_1 : \"input_transition_time\";",
            f"        index_1({ch.row_text(ch.SLEWS)});", "    }"]


def square_text(kind, values, indent):
    pad = " " * indent
    size = len(CONSTRAINT_SLEWS)
    rows = [values[index * size:(index + 1) * size] for index in range(size)]
    return [f"{pad}{kind} (\"{CONSTRAINT_TEMPLATE}\") {{",
            f"{pad}    index_1({ch.row_text(CONSTRAINT_SLEWS)});",
            f"{pad}    index_2({ch.row_text(CONSTRAINT_SLEWS)});",
            f"{pad}    values("
            + (", \\\n" + pad + "        ").join(ch.row_text(row) for row in rows) + ");",
            f"{pad}}}"]


def line_text(kind, template, index, values, indent):
    pad = " " * indent
    return [f"{pad}{kind} (\"{template}\") {{", f"{pad}    index_1({ch.row_text(index)});",
            f"{pad}    values({ch.row_text(values)});", f"{pad}}}"]


def arc_kind(cell, pin, level):
    # Name an output edge's timing_type and timing_sense
    if pin == cell.clock:
        return "rising_edge", "non_unate"
    control = next(control for control in cell.controls if control.pin == pin)
    kind = "preset" if level else "clear"
    follows = level == control.active
    return kind, "positive_unate" if follows else "negative_unate"


def cell_text(cell, tables):
    if tables is None:
        raise FlopError(f"{cell.name}: no results to write")
    leakage = [value for _, value in tables.leakage]
    lines = [f"    cell (\"{cell.name}\") {{", f"        area : {cell.area:.4f};",
             f"        cell_leakage_power : {ch.number(sum(leakage) / len(leakage))};"]
    for when, value in tables.leakage:
        lines += ["        leakage_power () {", f"            value : {ch.number(value)};",
                  f"            when : \"{when}\";", "        }"]
    lines += ff_text(cell.flipflop, 8)
    lines += ch.pg_pins(cell)
    power = "VDD" if "VDD" in cell.ports else None
    ground = "VSS" if "VSS" in cell.ports else None
    related = ([f"            related_power_pin : \"{power}\";",
                f"            related_ground_pin : \"{ground}\";"] if power and ground else [])
    for pin in cell.inputs:
        rise, fall = tables.capacitance[pin]
        lines += [f"        pin (\"{pin}\") {{", "            direction : \"input\";"]
        if pin == cell.clock:
            lines.append("            clock : \"true\";")
        lines += [f"            capacitance : {ch.number((rise + fall) / 2)};",
                  f"            rise_capacitance : {ch.number(rise)};",
                  f"            fall_capacitance : {ch.number(fall)};",
                  f"            max_transition : {ch.number(ch.SLEWS[-1])};"] + related
        if pin == cell.clock:
            for when, rises, falls in tables.clock_power:
                lines += ["            internal_power () {", f"                when : \"{when}\";"]
                lines += line_text("rise_power", CLOCK_POWER_TEMPLATE, ch.SLEWS, rises, 16)
                lines += line_text("fall_power", CLOCK_POWER_TEMPLATE, ch.SLEWS, falls, 16)
                lines.append("            }")
        for constrained, related_pin, kind, edges in tables.constraints:
            if constrained != pin:
                continue
            lines += ["            timing () {",
                      f"                related_pin : \"{related_pin}\";",
                      f"                timing_type : \"{TIMING_TYPES[kind]}\";"]
            for edge, values in sorted(edges.items(), reverse=True):
                name = f"{EDGE_NAMES[edge]}_constraint"
                if kind == "pulse":
                    lines += line_text(name, PULSE_TEMPLATE, CONSTRAINT_SLEWS, values, 16)
                else:
                    lines += square_text(name, values, 16)
            lines.append("            }")
        lines.append("        }")
    for output in cell.outputs:
        lines += [f"        pin (\"{output}\") {{", "            direction : \"output\";",
                  f"            function : \"{cell.function[output]}\";"] + related
        arcs = [arc for arc in tables.arcs if arc[1] == output]
        if arcs:
            lines.append(f"            max_capacitance : {ch.number(ch.LOADS[-1])};")
        for pin in [name for name in cell.inputs if any(arc[0] == name for arc in arcs)]:
            mine = [arc for arc in arcs if arc[0] == pin]
            kinds = {arc_kind(cell, pin, level) for _, _, level, _ in mine}
            for kind, sense in sorted(kinds):
                lines += ["            timing () {", f"                related_pin : \"{pin}\";",
                          f"                timing_sense : \"{sense}\";",
                          f"                timing_type : \"{kind}\";"]
                for _, _, level, table in sorted(mine, key=lambda arc: -arc[2]):
                    if arc_kind(cell, pin, level) != (kind, sense):
                        continue
                    edge = EDGE_NAMES[level]
                    for name in (f"cell_{edge}", f"{edge}_transition"):
                        lines += ch.table_text(name, "delay_7_7", table[name], 16)
                lines.append("            }")
        lines.append("        }")
    if cell.scan_enable is not None:
        lines += test_cell_text(cell)
    lines.append("    }")
    return lines


def ff_text(flipflop, indent):
    pad = " " * indent
    lines = [f"{pad}ff (\"IQ\", \"IQN\") {{"]
    for key in ("next_state", "clocked_on", "clear", "preset", "clear_preset_var1",
                "clear_preset_var2"):
        if key in flipflop:
            lines.append(f"{pad}    {key} : \"{flipflop[key]}\";")
    return lines + [f"{pad}}}"]


def scan_output(cell, output):
    # Name an output test_scan_out if it shows the stored value, or its inverse
    tree = logic.parse(cell.function[output])
    shown = [logic.evaluate(tree, {"IQ": value, "IQN": not value}) for value in (False, True)]
    if shown == [False, True]:
        return "test_scan_out"
    if shown == [True, False]:
        return "test_scan_out_inverted"
    raise FlopError(f"{cell.name}: {output} shows neither the stored value nor its inverse, "
                    f"so it cannot end a scan chain")


def test_cell_text(cell):
    # The flip-flop without its scan multiplexer, as the kit's scan cells give it
    signals = {cell.scan_in: "test_scan_in", cell.scan_enable: "test_scan_enable"}
    lines = ["        test_cell () {"] + ff_text(dict(cell.flipflop, next_state=cell.data), 12)
    for pin in cell.inputs:
        lines += [f"            pin (\"{pin}\") {{", "                direction : \"input\";"]
        if pin in signals:
            lines.append(f"                signal_type : \"{signals[pin]}\";")
        lines.append("            }")
    for output in cell.outputs:
        lines += [f"            pin (\"{output}\") {{", "                direction : \"output\";",
                  f"                function : \"{cell.function[output]}\";",
                  f"                signal_type : \"{scan_output(cell, output)}\";",
                  "            }"]
    return lines + ["        }"]
