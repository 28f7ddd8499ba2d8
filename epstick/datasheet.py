# Datasheets: each ep12 cell beside its nearest sky130_fd_sc_hd cell

import argparse
import bisect
import hashlib
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from epstick import characterize, charbase, liberty, logic, seqchar, spice
from epstick.build import BuildError, cell_names, find_cells
from epstick.liberty import LibertyError, SPECIFY_POINT

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_sc_hd"
PARTNERS = {
    "ep12_inv_1": f"{KIT}__inv_1",
    "ep12_a21oi_1": f"{KIT}__a21oi_1",
    "ep12_buf_2": f"{KIT}__buf_2",
    "ep12_nand2_1": f"{KIT}__nand2_1",
    "ep12_nor2_1": f"{KIT}__nor2_1",
    "ep12_tie": f"{KIT}__conb_1",
    "ep12_decap_4": f"{KIT}__decap_4",
    "ep12_decap_8": f"{KIT}__decap_8",
    "ep12_diode_2": f"{KIT}__diode_2",
    "ep12_fill_4": f"{KIT}__fill_4",
    "ep12_tap": f"{KIT}__tapvpwrvgnd_1",
    "ep12_fill_1": f"{KIT}__fill_1",
}
CORNER = "tt_025C_1v80"
TARGET = "make datasheets"

# The kit cells' own tt tables are the reference for the bench at one point:
# within a third either way, and rise and fall not exchanged
KIT_RATIO = (0.75, 4 / 3)
# The inverter's input capacitance against the gate oxide over its channels:
# overlap, fringe and Miller charge add to it, but less than half again
HAND_RATIO = (1.0, 1.5)
# The inverter's switching energy against the charge its output junctions, wires
# and gate-drain overlap move: short-circuit current and channel charge add to it,
# and the hand figure may run up to a tenth high on the junction perimeters
ENERGY_HAND_RATIO = (0.9, 1.6)
# A flip-flop's own Liberty against the clock bench on the same extracted
# netlist: the same models, thresholds and ramp, so only the way the state is
# stored and the integration windows differ
FLOP_BENCH_RATIO = (0.9, 1.1)

# Datasheet point: the third slew and the third load of the tables
SLEW = characterize.SLEWS[SPECIFY_POINT[0]]
LOAD = characterize.LOADS[SPECIFY_POINT[1]]

# Drain junction (area, sidewall, gate edge: C0, m, pb) and gate-drain overlap
# per width, from the tt models of continuous/models_fet.spice (nshort_model,
# phighvt_model), the same in every bin
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {
        "area": (1.35e-3, 0.44, 0.729), "side": (3.67354204e-11, 9e-4, 0.2),
        "gate": (2.38232788e-10, 0.8, 0.95578), "overlap": 2.449068e-10 + 1.4067e-12},
    "sky130_fd_pr__pfet_01v8_hvt": {
        "area": (7.433e-4, 0.34629, 0.6587), "side": (9.2435e-11, 0.26859, 0.7418),
        "gate": (2.4701e-10, 0.70393, 1.3925), "overlap": 5.93202e-11 + 1.2e-11},
}


class DatasheetError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    path = Path(root, os.environ.get("PDK", "sky130A"), "libs.ref", KIT, *parts)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing from the kit")
    return path


def kit_liberty():
    return kit_file("lib", f"{KIT}__{CORNER}.lib").read_text()


def kit_size(cell):
    # Width and height of a kit cell from the kit's LEF
    text = kit_file("lef", f"{KIT}.lef").read_text()
    match = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise DatasheetError(f"{cell}: no SIZE in the kit's LEF")
    return float(match.group(1)), float(match.group(2))


def kit_area(cell):
    width, height = kit_size(cell)
    return round(width * height, 4)


def netlist_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no extracted netlist of {cell}; run signoff extract")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {cell}")
    return match.group(1).split()


def netlist_model(cell, netlist, text):
    # A cell as the characteriser sees it: ports from the netlist, pins from Liberty
    ports = netlist_ports(netlist, cell)
    pins = {pin: (direction, function) for pin, direction, function in liberty.cell_pins(text, cell)}
    directions, function = {}, {}
    for port in ports:
        direction, text_function = pins.get(port, ("inout", None))
        directions[port] = direction.upper()
        if direction == "output":
            function[port] = text_function
            if function[port] is None:
                raise DatasheetError(f"{cell}: output {port} has no function")
    return characterize.model(cell, ports, directions, function,
                              liberty.number(text, cell, "area"))


def run_kit(cell, netlist, work_dir, store):
    # Characterise a kit cell, or take its tables from the store when the deck
    # and the netlist are the same as when they were made; every library
    # compares with the same kit cells
    model = netlist_model(cell, netlist, kit_liberty())
    corner = spice.CORNERS[CORNER]
    characterize.check_netlist(netlist, model)
    deck = characterize.Deck(model, corner, netlist).text()
    key = hashlib.sha256((deck + Path(netlist).read_text()).encode()).hexdigest()
    stored, stored_key = Path(store) / f"{cell}.lib", Path(store) / f"{cell}.key"
    if stored.is_file() and stored_key.is_file() and stored_key.read_text().strip() == key:
        return cell, model, stored.read_text(), True
    results, _ = characterize.run_cell(model, corner, netlist, work_dir)
    text = characterize.liberty(corner, [model], {cell: results})
    stored.parent.mkdir(parents=True, exist_ok=True)
    stored.write_text(text)
    stored_key.write_text(key + "\n")
    return cell, model, text, False


def hand_input_capacitance(widths, length):
    # Gate oxide over the channels, C = eps_ox / tox * W * L, in fF
    parameters = Path(spice.combined()) / "continuous" / "parameters_fet_tt.spice"
    match = re.search(r"sw_tox_lv_corner\s*=\s*\{?\s*([\d.]+(?:[eE][-+]?\d+)?)", parameters.read_text())
    if not match:
        raise DatasheetError(f"{parameters}: no sw_tox_lv_corner")
    oxide = 3.9 * 8.854e-12 / float(match.group(1))
    return oxide * sum(widths) * length * 1e-12 * 1e15


def table(body, name, where):
    # index_1, index_2 and the rows of a two-axis Liberty table
    match = re.search(rf"(?<!\w){name}\s*\(\s*\"[^\"]*\"\s*\)\s*{{(.*?)}}", body, re.S)
    if not match:
        raise DatasheetError(f"{where}: no {name} table")
    parts = {}
    for key in ("index_1", "index_2", "values"):
        found = re.search(rf"{key}\s*\((.*?)\)\s*;", match.group(1), re.S)
        if not found:
            raise DatasheetError(f"{where}: the {name} table has no {key}")
        try:
            parts[key] = [[float(value) for value in row.split(",")]
                          for row in re.findall(r"\"([^\"]*)\"", found.group(1))]
        except ValueError as error:
            raise DatasheetError(f"{where}: cannot read the {name} table") from error
    slews, loads, rows = parts["index_1"][0], parts["index_2"][0], parts["values"]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise DatasheetError(f"{where}: the {name} table does not fit its indices")
    return slews, loads, rows


def bracket(axis, value, where):
    for index in range(len(axis) - 1):
        if axis[index] <= value <= axis[index + 1]:
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    raise DatasheetError(f"{where}: {value:g} lies outside {axis[0]:g} to {axis[-1]:g}")


def interpolate(body, name, where, slew=SLEW, load=LOAD):
    # Bilinear between the four table points around (slew, load). The kit's load
    # axes differ from cell to cell (2.6 to 4.3 fF at the third point), so its
    # tables are never read by index
    slews, loads, rows = table(body, name, where)
    row, across = bracket(slews, slew, where)
    column, down = bracket(loads, load, where)
    low = rows[row][column] * (1 - down) + rows[row][column + 1] * down
    high = rows[row + 1][column] * (1 - down) + rows[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def output_groups(text, cell, head):
    # (related pin, output, body) of every group named head in the output pins
    body = liberty.block(text, f"cell (\"{cell}\")", cell)
    found = []
    for match in liberty.PIN.finditer(body):
        pin_body = liberty.block(body[match.start():], match.group(0), cell)
        for group in liberty.groups(pin_body, head, f"{cell} pin {match.group(1)}"):
            related = re.search(r"related_pin\s*:\s*\"(\w+)\"", group)
            if related:
                found.append((related.group(1), match.group(1), group))
    return found


def liberty_figures(text, cell):
    # A cell's figures as its Liberty gives them, read at the datasheet point
    if f'cell ("{cell}")' not in text:
        return None
    pins = liberty.cell_pins(text, cell)
    delays, energy = {}, {}
    for pin, output, body in output_groups(text, cell, "timing"):
        where = f"{cell} {pin} to {output}"
        delays[(pin, output)] = (interpolate(body, "cell_rise", where),
                                 interpolate(body, "cell_fall", where))
    for pin, output, body in output_groups(text, cell, "internal_power"):
        where = f"{cell} {pin} to {output} power"
        total = interpolate(body, "rise_power", where) + interpolate(body, "fall_power", where)
        energy[pin] = max(energy.get(pin, total), total)
    return {
        "area": liberty.number(text, cell, "area"),
        "leakage": liberty.number(text, cell, "cell_leakage_power"),
        "capacitance": {pin: liberty.pin_number(text, cell, pin, "capacitance")
                        for pin, direction, _ in pins if direction == "input"},
        "delays": delays,
        "energy": energy,
    }


# Energy bench

class EnergyDeck(characterize.Deck):
    # The characteriser's leakage and edge benches at the datasheet point alone
    def edges(self, pin, side, slew, load):
        self.times = super().edges(pin, side, slew, load)
        return self.times

    def text(self):
        self.lines, self.expected, self.windows = [], [], {}
        self.leakage()
        for arc_index, arc in enumerate(self.cell.arcs):
            for side_index, side in enumerate(arc.sides):
                self.timing(arc_index, arc, side_index, side, SLEW, LOAD, 0)
                self.windows[(arc_index, side_index)] = self.times
        return self.whole()


def measured(record, name):
    value = record.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise DatasheetError(f"no usable {name} in the energy bench ({value!r})")
    return value


def cycle_energy(record, tag, times, leakage, load, vdd):
    # Supply energy over both edges, less leakage over each window and the
    # load's C V^2, in pJ. leakage is (after the first edge, after the second) in nW
    t1, t2, stop = times
    supply = -(measured(record, f"qa_{tag}") + measured(record, f"qb_{tag}")) * vdd * 1e12
    leaked = (leakage[0] * (t2 - t1) + leakage[1] * (stop - t2)) * 1e-6
    return supply - leaked - load * vdd * vdd


def switching_energy(model, record, windows, vdd, load=LOAD):
    # Rise plus fall of each input, the largest over its side states, in pJ
    states = list(logic.states(model.inputs))
    leakage = [measured(record, f"leak{index}") for index in range(len(states))]
    energy = {}
    for arc_index, arc in enumerate(model.arcs):
        for side_index, side in enumerate(arc.sides):
            after = [leakage[states.index(dict(side, **{arc.pin: level}))] for level in (True, False)]
            value = cycle_energy(record, f"a{arc_index}s{side_index}p0",
                                 windows[(arc_index, side_index)], after, load, vdd)
            energy[arc.pin] = max(energy.get(arc.pin, value), value)
    return energy


def run_energy(cell, netlist, text, work_dir):
    model = netlist_model(cell, netlist, text)
    if not model.arcs:
        return cell, {}
    corner = spice.CORNERS[CORNER]
    characterize.check_netlist(netlist, model)
    deck = EnergyDeck(model, corner, netlist)
    record = spice.run(deck.text(), work_dir, [name.lower() for name in deck.expected])
    return cell, switching_energy(model, record, deck.windows, corner.vdd)


# Hand calculation

def junction_charge(parameters, span):
    # Charge per unit C0 over a reverse bias of 0 to span volts
    _, grading, built_in = parameters
    return built_in / (1 - grading) * ((1 + span / built_in) ** (1 - grading) - 1)


def hand_switching_energy(path, output="Y", pin="A", vdd=1.8):
    # Rise plus fall of pin, less the load, from the extracted netlist: the
    # drain junctions and the wires to fixed nets are charged once a cycle, and
    # the overlap and wires between pin and output twice (Miller), in pJ
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    charge, fixed, miller = 0.0, 0.0, 0.0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in DEVICES:
            device = DEVICES[words[5]]
            drain, gate, source = words[1:4]
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            width = float(values["w"]) * 1e-6
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal != output:
                    continue
                for kind, size in (("area", float(values[area]) * 1e-12),
                                   ("side", float(values[perimeter]) * 1e-6 - width),
                                   ("gate", width)):
                    charge += device[kind][0] * size * junction_charge(device[kind], vdd)
                if gate == pin:
                    miller += device["overlap"] * width
        elif words[0][0] in "Cc" and len(words) > 3 and output in words[1:3]:
            other = words[2] if words[1] == output else words[1]
            if other == pin:
                miller += float(words[3])
            else:
                fixed += float(words[3])
    if charge == 0:
        raise DatasheetError(f"{path}: no device drains on {output}")
    return vdd * (charge + vdd * (fixed + 2 * miller)) * 1e12


def within(value, reference, ratio):
    return reference > 0 and ratio[0] <= value / reference <= ratio[1]


def compare_kit(bench, kit, cell):
    # Problems, as (key, text), where the bench on a kit cell strays from the kit's own table
    problems = []
    for arc, (kit_rise, kit_fall) in kit.items():
        name = f"{cell}/{arc[0]}-{arc[1]}"
        if arc not in bench:
            problems.append((f"{name}/bench", f"{cell} {arc[0]} to {arc[1]}: no bench delay"))
            continue
        rise, fall = bench[arc]
        for edge, value, reference in (("rise", rise, kit_rise), ("fall", fall, kit_fall)):
            if not within(value, reference, KIT_RATIO):
                problems.append((f"{name}/{edge}",
                                 f"{cell} {arc[0]} to {arc[1]} {edge}: bench {value * 1000:.1f} "
                                 f"ps, kit table {reference * 1000:.1f} ps"))
        if abs(rise - kit_rise) + abs(fall - kit_fall) > abs(rise - kit_fall) + abs(fall - kit_rise):
            problems.append((f"{name}/exchanged", f"{cell} {arc[0]} to {arc[1]}: rise and fall "
                             f"fit the kit's table better exchanged"))
    return problems


def compare_hand(measured, hand):
    if not within(measured, hand, HAND_RATIO):
        return [("ep12_inv_1/A/capacitance",
                 f"ep12_inv_1 A: {measured:.3f} fF against {hand:.3f} fF of gate oxide by hand")]
    return []


def compare_energy(measured_energy, hand):
    if not within(measured_energy, hand, ENERGY_HAND_RATIO):
        return [("ep12_inv_1/A/energy",
                 f"ep12_inv_1 A: {measured_energy * 1000:.2f} fJ of switching energy against "
                 f"{hand * 1000:.2f} fJ by hand")]
    return []


def listed_misses(pending=ROOT / "signoff" / "pending"):
    # Keys of the pending rows epstick:datasheet:KEY
    keys = set()
    for line in Path(pending).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("epstick:datasheet:"):
            keys.add(words[0][len("epstick:datasheet:"):])
    return keys


def judge(problems, listed):
    # Failures: unlisted problems, and listed rows under which nothing fails
    failures, misses = [], []
    keys = {key for key, _ in problems}
    for key, text in problems:
        (misses if key in listed else failures).append(text)
    for key in sorted(listed - keys):
        failures.append(f"nothing fails under the pending row epstick:datasheet:{key}: remove it")
    return failures, misses


# Flip-flops

CONSTRAINT_NAMES = {"setup_rising": "Setup", "hold_rising": "Hold",
                    "recovery_rising": "Recovery", "removal_rising": "Removal",
                    "min_pulse_width": "Minimum pulse width"}
FF_KEYS = ("next_state", "clocked_on", "clear", "preset")
FF_HEAD = re.compile(r"(?<!\w)ff\s*\(\s*\"(\w+)\"\s*,\s*\"(\w+)\"\s*\)\s*\{")


def cell_alone(text, cell):
    # The cell's group, test_cell dropped, as a text the Liberty readers take
    return f"cell (\"{cell}\") {{{liberty.cell_body(text, cell)}}}"


def ff_group(body, cell):
    # ((state, inverted state), attributes) of the cell's one ff group
    heads = list(FF_HEAD.finditer(body))
    count = len(re.findall(r"(?<!\w)ff\s*\(", body))
    if count != 1 or len(heads) != 1:
        raise DatasheetError(f"{cell}: {count} ff heads and {len(heads)} readable ff groups, "
                             f"not one")
    end = liberty.closing(body, heads[0].end() - 1, f"{cell}: ff")
    attributes = dict(re.findall(r"(\w+)\s*:\s*\"([^\"]*)\"\s*;", body[heads[0].end():end]))
    return (heads[0].group(1), heads[0].group(2)), attributes


def same_function(first, second, rename=None):
    # Equal truth tables; rename maps the second's names onto the first's
    if first is None or second is None:
        return first is None and second is None
    rename = rename or {}
    try:
        left, right = logic.parse(first), logic.parse(second)
    except logic.FunctionError as error:
        raise DatasheetError(f"cannot read {first!r} or {second!r}: {error}") from error
    names = sorted(logic.pins(left) | {rename.get(pin, pin) for pin in logic.pins(right)})
    for state in logic.states(names):
        renamed = {pin: state[rename.get(pin, pin)] for pin in logic.pins(right)}
        if logic.evaluate(left, state) != logic.evaluate(right, renamed):
            return False
    return True


def kit_flops(kit_text):
    # Kit cells with an ff group, each with its text up to the next cell head.
    # The patterns begin with a literal and the word edge is checked apart,
    # because a look-behind slows each search of the 13 MB file fortyfold.
    def heads(pattern):
        return [match for match in re.finditer(pattern, kit_text)
                if match.start() == 0 or not re.match(r"\w", kit_text[match.start() - 1])]

    cells = heads(r"cell\s*\(\s*\"(\w+)\"\s*\)")
    flops = [match.start() for match in heads(r"ff\s*\(")]
    found = {}
    for index, head in enumerate(cells):
        end = cells[index + 1].start() if index + 1 < len(cells) else len(kit_text)
        position = bisect.bisect_left(flops, head.start())
        if position < len(flops) and flops[position] < end:
            found[head.group(1)] = kit_text[head.start():end]
    return found


def flop_partner(source, kit_text):
    # The kit cell with the same ff functions, pins and drive, or None
    ours = {key: source.flipflop.get(key) for key in FF_KEYS}
    inputs = {pin for pin, direction in source.directions.items() if direction == "INPUT"}
    outputs = {pin for pin, direction in source.directions.items() if direction == "OUTPUT"}
    drive = re.search(r"_\d+$", source.name)
    found = []
    for name, region in kit_flops(kit_text).items():
        region = liberty.without_test_cell(region, name)
        variables, attributes = ff_group(region, name)
        if not all(same_function(ours[key], attributes.get(key)) for key in FF_KEYS):
            continue
        pins = liberty.cell_pins(region, name)
        if ({pin for pin, direction, _ in pins if direction == "input"} != inputs
                or {pin for pin, direction, _ in pins if direction == "output"} != outputs):
            continue
        rename = {variables[0]: "IQ", variables[1]: "IQN"}
        if all(same_function(source.function[pin], function, rename)
               for pin, direction, function in pins if direction == "output"):
            found.append(name)
    if drive:
        found = [name for name in found if name.endswith(drive.group(0))]
    return found[0] if len(found) == 1 else None


def constraint_at(body, name, where):
    # A constraint table at the datasheet slew on each of its axes
    match = re.search(rf"(?<!\w){name}\s*\(\s*\"[^\"]*\"\s*\)\s*{{(.*?)}}", body, re.S)
    if not match:
        raise DatasheetError(f"{where}: no {name} table")
    if re.search(r"index_2\s*\(", match.group(1)):
        return interpolate(body, name, where, SLEW, SLEW)
    found = {}
    for key in ("index_1", "values"):
        part = re.search(rf"{key}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", match.group(1))
        if not part:
            raise DatasheetError(f"{where}: the {name} table has no single-row {key}")
        try:
            found[key] = [float(value) for value in part.group(1).split(",")]
        except ValueError as error:
            raise DatasheetError(f"{where}: cannot read the {name} table") from error
    if len(found["index_1"]) != len(found["values"]):
        raise DatasheetError(f"{where}: the {name} table does not fit its index")
    index, share = bracket(found["index_1"], SLEW, where)
    return found["values"][index] * (1 - share) + found["values"][index + 1] * share


def keep_worst(found, key, edge, value):
    entry = found.setdefault(key, {})
    entry[edge] = max(entry.get(edge, value), value)


def pin_groups(body, cell, head):
    # (pin, body) of every group named head in the cell's pins
    found = []
    for match in liberty.PIN.finditer(body):
        pin_body = liberty.block(body[match.start():], match.group(0), cell)
        found += [(match.group(1), group)
                  for group in liberty.groups(pin_body, head, f"{cell} pin {match.group(1)}")]
    return found


def flop_figures(text, cell):
    # A flip-flop's figures as its Liberty gives them, read at the datasheet point.
    # Where groups repeat a key, the greatest value is kept.
    text = cell_alone(text, cell)
    body = liberty.block(text, f"cell (\"{cell}\")", cell)
    variables, ff = ff_group(body, cell)
    pins = liberty.cell_pins(text, cell)
    inputs = [pin for pin, direction, _ in pins if direction == "input"]
    outputs = [pin for pin, direction, _ in pins if direction == "output"]
    clock = seqchar.control_of(ff.get("clocked_on"), inputs, "clocked_on").pin
    delays, constraints, energy = {}, {}, {}
    for pin, group in pin_groups(body, cell, "timing"):
        related = re.search(r"related_pin\s*:\s*\"(\w+)\"", group)
        if not related:
            raise DatasheetError(f"{cell}: a timing group of {pin} has no related_pin")
        kind = re.search(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", group)
        kind = kind.group(1) if kind else "combinational"
        where = f"{cell} {related.group(1)} to {pin}"
        if pin in outputs:
            for edge in ("rise", "fall"):
                if re.search(rf"(?<!\w)cell_{edge}\s*\(", group):
                    keep_worst(delays, (related.group(1), pin), edge,
                               interpolate(group, f"cell_{edge}", where))
        elif kind in CONSTRAINT_NAMES:
            for edge in ("rise", "fall"):
                if re.search(rf"(?<!\w){edge}_constraint\s*\(", group):
                    keep_worst(constraints, (pin, related.group(1), kind), edge,
                               constraint_at(group, f"{edge}_constraint", f"{where} {kind}"))
    for pin, group in pin_groups(body, cell, "internal_power"):
        if pin == clock:
            where = f"{cell} {pin} power"
            keep_worst(energy, pin, "total", constraint_at(group, "rise_power", where)
                       + constraint_at(group, "fall_power", where))
    if clock not in energy:
        raise DatasheetError(f"{cell}: no internal_power on the clock pin {clock}")
    missing = [output for output in outputs if (clock, output) not in delays]
    if missing:
        raise DatasheetError(f"{cell}: no delay from {clock} to {', '.join(missing)}")
    return {
        "area": liberty.number(text, cell, "area"),
        "leakage": liberty.number(text, cell, "cell_leakage_power"),
        "capacitance": {pin: liberty.pin_number(text, cell, pin, "capacitance") for pin in inputs},
        "delays": delays,
        "constraints": constraints,
        "energy": {pin: values["total"] for pin, values in energy.items()},
        "clock": clock,
        "ff": ff,
        "variables": variables,
    }


# Clock bench

@dataclass
class Flop:
    name: str
    ports: list
    inputs: list
    outputs: dict              # output: function of the ff variables
    variables: tuple
    clock: str
    data: str
    clear: seqchar.Control = None
    preset: seqchar.Control = None

    def shown(self, stored):
        state = {self.variables[0]: bool(stored), self.variables[1]: not stored}
        return {output: int(logic.evaluate(logic.parse(function), state))
                for output, function in self.outputs.items()}


def data_pin(next_state, levels):
    # The one input that moves next_state from the held levels
    tree = logic.parse(next_state)
    base = logic.evaluate(tree, levels)
    moving = [pin for pin in sorted(logic.pins(tree)) if pin in levels
              and logic.evaluate(tree, dict(levels, **{pin: not levels[pin]})) != base]
    if len(moving) != 1:
        raise DatasheetError(f"next_state {next_state!r} has {len(moving)} data pins at "
                             f"{levels}, not one")
    return moving[0]


def flop_of(cell, netlist, text):
    # Pins of a flip-flop from its netlist and its Liberty
    ports = netlist_ports(netlist, cell)
    text = cell_alone(text, cell)
    variables, ff = ff_group(text, cell)
    pins = {pin: (direction, function)
            for pin, direction, function in liberty.cell_pins(text, cell)}
    inputs = [port for port in ports if pins.get(port, ("",))[0] == "input"]
    outputs = {port: pins[port][1] for port in ports if pins.get(port, ("",))[0] == "output"}
    strays = [port for port in ports if port not in inputs and port not in outputs
              and port not in characterize.POWERS + characterize.GROUNDS]
    if strays:
        raise DatasheetError(f"{cell}: ports {', '.join(strays)} are no signal pin of its Liberty")
    if not outputs or None in outputs.values():
        raise DatasheetError(f"{cell}: an output without a function")
    clock = seqchar.control_of(ff.get("clocked_on"), inputs, "clocked_on")
    if not clock.active:
        raise DatasheetError(f"{cell}: clocked on a falling edge, which the bench does not drive")
    controls = {key: seqchar.control_of(ff[key], inputs, key) for key in ("clear", "preset")
                if key in ff}
    held = {pin: False for pin in inputs + list(variables)}
    held.update({control.pin: not control.active for control in controls.values()})
    return Flop(cell, ports, inputs, outputs, variables, clock.pin,
                data_pin(ff.get("next_state", ""), held), controls.get("clear"),
                controls.get("preset"))


# Clock bench timeline (ns). A clear held over the operating point keeps it off
# a balanced latch, and the first clock pulse stores 0 for cells without one.
RELEASE = 0.5
CLOCK_RISES = (1.0, 4.0, 9.0, 13.0, 18.0)
CLOCK_HIGH = 2.0
DATA_EDGES = ((8.0, 1), (17.0, 0))
CAPTURES = ((9.0, 1), (18.0, 0))
ENERGY_WINDOWS = ((3.5, 7.5, 0), (12.5, 16.5, 1))
BENCH_STOP = 22.0
BENCH_STEP = 0.005


class ClockBench:
    def __init__(self, flop, corner, netlist):
        self.flop = flop
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        self.expected = []

    def volts(self, level):
        return f"{self.corner.vdd if level else 0:g}"

    def source(self, pin, start, edges):
        # A straight ramp centred on each edge time
        ramp = SLEW / (characterize.SLEW_HIGH - characterize.SLEW_LOW)
        points, level = [f"0 {self.volts(start)}"], start
        for time, new in edges:
            points += [f"{time - ramp / 2:.4f}n {self.volts(level)}",
                       f"{time + ramp / 2:.4f}n {self.volts(new)}"]
            level = new
        return f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})"

    def sources(self):
        flop = self.flop
        lines = []
        for pin in flop.inputs:
            if pin == flop.clock:
                edges = [edge for rise in CLOCK_RISES
                         for edge in ((rise, 1), (rise + CLOCK_HIGH, 0))]
                lines.append(self.source(pin, 0, edges))
            elif pin == flop.data:
                lines.append(self.source(pin, 0, DATA_EDGES))
            elif flop.clear and pin == flop.clear.pin:
                active = flop.clear.active
                lines.append(self.source(pin, active, [(RELEASE, 1 - active)]))
            elif flop.preset and pin == flop.preset.pin:
                lines.append(self.source(pin, 1 - flop.preset.active, []))
            else:
                lines.append(self.source(pin, 0, []))
        return lines

    def expect(self, lines, name, measure):
        self.expected.append(name)
        lines += [measure, f'echo "{name} = $&m_{name}"']

    def text(self):
        flop, vdd = self.flop, self.corner.vdd
        powers = [port for port in flop.ports if port in characterize.POWERS]
        if not powers:
            raise DatasheetError(f"{flop.name}: no supply port among "
                                 f"{', '.join(characterize.POWERS)}")
        lines = [f"* {flop.name} clock bench at {self.corner.name}"]
        lines += spice.model_lines(self.corner)
        lines += [f".include {self.netlist}",
                  f"xdut {' '.join(port.lower() for port in flop.ports)} {flop.name}"]
        lines += [f"vsup_{port.lower()} {port.lower()} 0 {vdd:g}" for port in powers]
        lines += [f"vsup_{port.lower()} {port.lower()} 0 0" for port in flop.ports
                  if port in characterize.GROUNDS]
        lines += self.sources()
        lines += [f"cload_{output.lower()} {output.lower()} 0 {LOAD * 1000:g}f"
                  for output in flop.outputs]
        control = [".control", "set noaskquit", f"tran 1p {BENCH_STOP:g}n 0 {BENCH_STEP:g}n"]
        clock, mid = flop.clock.lower(), vdd * characterize.DELAY_SHARE

        # Clock to output of both captures
        for index, (time, stored) in enumerate(CAPTURES):
            before, after = flop.shown(1 - stored), flop.shown(stored)
            for output in flop.outputs:
                if before[output] == after[output]:
                    continue
                edge = "rise" if after[output] else "fall"
                self.expect(control, f"d{index}{output.lower()}",
                            f"meas tran m_d{index}{output.lower()} trig v({clock}) val={mid:g} "
                            f"td={time - 0.5:g}n rise=1 targ v({output.lower()}) val={mid:g} "
                            f"td={time - 0.5:g}n {edge}=1")

        # Supply charge of each clock pulse with data held
        supply = " + ".join(f"i(vsup_{port.lower()})" for port in powers)
        control.append(f"let supply = {supply}")
        for index, (start, stop, _) in enumerate(ENERGY_WINDOWS):
            self.expect(control, f"q{index}",
                        f"meas tran m_q{index} integ supply from={start:g}n to={stop:g}n")

        # Output levels after each stored value
        for index, time in enumerate(self.level_times()):
            for output in flop.outputs:
                self.expect(control, f"l{index}{output.lower()}",
                            f"meas tran m_l{index}{output.lower()} find v({output.lower()}) "
                            f"at={time:g}n")
        control += ["quit", ".endc", ".end"]
        return "\n".join(lines + control) + "\n"

    @staticmethod
    def level_times():
        return [stop for _, stop, _ in ENERGY_WINDOWS] + [BENCH_STOP - 0.01]

    def figures(self, results):
        # Clock to output (ns) and the larger clock energy (pJ) of the two stored values.
        # Leakage stays in: 4 ns of it is under 0.001 fJ.
        flop, vdd = self.flop, self.corner.vdd
        stored = [window[2] for window in ENERGY_WINDOWS] + [CAPTURES[-1][1]]
        for index, value in enumerate(stored):
            for output, level in flop.shown(value).items():
                seen = bench_value(results, f"l{index}{output.lower()}")
                if abs(seen - level * vdd) > 0.1 * vdd:
                    raise DatasheetError(f"{flop.name}: the clock bench shows {output} at "
                                         f"{seen:.3f} V where {value} is stored")
        delays = {}
        for index, (_, value) in enumerate(CAPTURES):
            before, after = flop.shown(1 - value), flop.shown(value)
            for output in flop.outputs:
                if before[output] != after[output]:
                    edge = "rise" if after[output] else "fall"
                    delays.setdefault((flop.clock, output), {})[edge] = \
                        bench_value(results, f"d{index}{output.lower()}") * 1e9
        energies = [-bench_value(results, f"q{index}") * vdd * 1e12
                    for index in range(len(ENERGY_WINDOWS))]
        return {"delays": delays, "energy": {flop.clock: max(energies)}}


def bench_value(results, name):
    value = results.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise DatasheetError(f"no usable {name} in the clock bench ({value!r})")
    return value


def run_clock_bench(cell, netlist, text, work_dir):
    flop = flop_of(cell, netlist, text)
    bench = ClockBench(flop, spice.CORNERS[CORNER], netlist)
    deck = bench.text()
    results = spice.run(deck, work_dir, bench.expected)
    return cell, bench.figures(results)


def compare_flop(bench, table, cell):
    # Problems where a flip-flop's Liberty strays from the clock bench on its own netlist
    problems = []
    for arc, edges in bench["delays"].items():
        for edge, value in edges.items():
            reference = table["delays"].get(arc, {}).get(edge)
            name = f"{cell}/{arc[0]}-{arc[1]}/{edge}"
            if reference is None:
                problems.append((name, f"{cell} {arc[0]} to {arc[1]} {edge}: not in the Liberty"))
            elif not within(reference, value, FLOP_BENCH_RATIO):
                problems.append((name, f"{cell} {arc[0]} to {arc[1]} {edge}: Liberty "
                                 f"{reference * 1000:.1f} ps, clock bench {value * 1000:.1f} ps"))
    for pin, value in bench["energy"].items():
        reference = table["energy"].get(pin)
        if reference is None or not within(reference, value, FLOP_BENCH_RATIO):
            shown = "none" if reference is None else f"{reference * 1000:.2f} fJ"
            problems.append((f"{cell}/{pin}/energy", f"{cell} {pin} energy: Liberty {shown}, "
                             f"clock bench {value * 1000:.2f} fJ"))
    return problems


# Pages

def figures(text, cell):
    pins = liberty.cell_pins(text, cell)
    inputs = [pin for pin, direction, _ in pins if direction == "input"]
    return {
        "area": liberty.number(text, cell, "area"),
        "leakage": liberty.number(text, cell, "cell_leakage_power"),
        "capacitance": {pin: liberty.pin_number(text, cell, pin, "capacitance") for pin in inputs},
        "delays": liberty.delays(text, cell),
        "by_load": {arc: [liberty.delays(text, cell, (SPECIFY_POINT[0], index))[arc]
                          for index in range(len(characterize.LOADS))]
                    for arc in liberty.delays(text, cell)},
    }


def plot(name, ours, theirs, partner):
    # Delay against load at 53 ps input slew, as a small SVG
    width, height, margin = 480, 300, 50
    loads = characterize.LOADS
    series = []
    for label, data, colour in ((name, ours, "#1f4e99"), (partner, theirs, "#b03a2e")):
        for arc, values in data.items():
            for index, edge in ((0, "rise"), (1, "fall")):
                series.append((f"{label} {arc[0]} {edge}", [value[index] for value in values],
                               colour, "" if index == 0 else "6,4"))
    top = max(max(values) for _, values, _, _ in series) * 1.1

    def x(load):
        return margin + (width - 2 * margin) * load / loads[-1]

    def y(delay):
        return height - margin - (height - 2 * margin) * delay / top

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="11">',
             f'<text x="{margin}" y="20">Delay against load, input slew 53 ps, '
             f'{CORNER} ({TARGET})</text>',
             f'<line x1="{margin}" y1="{height - margin}" x2="{width - margin}" '
             f'y2="{height - margin}" stroke="black"/>',
             f'<line x1="{margin}" y1="{margin}" x2="{margin}" y2="{height - margin}" stroke="black"/>',
             f'<text x="{width / 2 - 30}" y="{height - 15}">load (fF)</text>',
             f'<text x="5" y="{margin - 10}">delay (ps)</text>']
    for load in (0, loads[-1] / 2, loads[-1]):
        lines.append(f'<text x="{x(load) - 10:.1f}" y="{height - margin + 15}">'
                     f'{load * 1000:.0f}</text>')
    for delay in (0, top / 2, top):
        lines.append(f'<text x="8" y="{y(delay) + 4:.1f}">{delay * 1000:.0f}</text>')
    for index, (label, values, colour, dash) in enumerate(series):
        points = " ".join(f"{x(load):.1f},{y(value):.1f}" for load, value in zip(loads, values))
        lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}" '
                     f'stroke-dasharray="{dash}"/>')
        lines.append(f'<text x="{margin + 10}" y="{margin + 14 * index}" fill="{colour}">'
                     f'{label}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def page(name, partner, ours, theirs, table, kit_cell_area):
    # theirs is the bench on the kit cell, table the kit's own tt Liberty
    source = f"`{TARGET}`, {CORNER}"
    table = table or {}

    def cell(value, scale, form):
        return "-" if value is None else format(value * scale, form)

    def row(figure, unit, mine, bench, kit, scale, form, where=source):
        return (f"| {figure} | {unit} | {cell(mine, scale, form)} | {cell(bench, scale, form)} | "
                f"{cell(kit, scale, form)} | {where} |")

    lines = [f"# {name}", "",
             f"Figures of {name} beside {partner}, its nearest cell in the kit, at {CORNER}. "
             f"The ep12 and kit bench columns come from the same ngspice benches of "
             f"`epstick.characterize` on netlists that `signoff extract` wrote. The kit table "
             f"column is the kit's own tt Liberty, interpolated at the same slew and load. "
             f"Energy is rise plus fall of the output, drawn from the supply, less leakage and "
             f"the load's C V^2. This page is generated by `python -m epstick.datasheet`; "
             f"do not edit it.", "",
             "| Figure | Unit | ep12 | kit bench | kit table | Source |",
             "|---|---|---|---|---|---|"]
    area = ours["area"] if ours else None
    lines.append(row("Area", "um2", area, kit_cell_area, table.get("area"), 1, "g",
                     "LEF, kit table from Liberty"))
    if ours and theirs:
        lines.append(row("Leakage, mean of the input states", "pW", ours["leakage"],
                         theirs["leakage"], table.get("leakage"), 1000, ".3g"))
        for pin, value in ours["capacitance"].items():
            lines.append(row(f"Input capacitance {pin}", "fF", value,
                             theirs["capacitance"].get(pin),
                             table.get("capacitance", {}).get(pin), 1000, ".3f"))
        for arc, (rise, fall) in ours["delays"].items():
            bench = theirs["delays"].get(arc, (None, None))
            kit = table.get("delays", {}).get(arc, (None, None))
            for index, edge in ((0, "rise"), (1, "fall")):
                lines.append(row(f"Delay {arc[0]} to {arc[1]}, output {edge}, 53 ps slew, 3.6 fF",
                                 "ps", (rise, fall)[index], bench[index], kit[index], 1000, ".1f"))
        for pin, value in ours.get("energy", {}).items():
            lines.append(row(f"Energy {pin}, rise plus fall, 53 ps slew, 3.6 fF", "fJ", value,
                             theirs.get("energy", {}).get(pin),
                             table.get("energy", {}).get(pin), 1000, ".2f"))
        if ours["by_load"]:
            lines += ["", f"![Delay against load]({name}.svg)"]
    elif ours:
        lines.append(row("Leakage", "pW", ours["leakage"], None, table.get("leakage"),
                         1000, ".3g"))
    lines.append("")
    return "\n".join(lines)


def constraint_label(pin, related, kind, edge):
    if kind == "min_pulse_width":
        return f"Minimum pulse width {pin} {'high' if edge == 'rise' else 'low'}, 53 ps slew"
    sense = "rising" if edge == "rise" else "falling"
    return f"{CONSTRAINT_NAMES.get(kind, kind)} {pin} {sense} to {related} rising, 53 ps slews"


def flop_page(name, partner, ours, own_bench, kit_bench, table, kit_cell_area):
    # ours and table are the two Liberty files, the benches the clock bench on each netlist
    source = f"`make lib`, {CORNER}"
    benched = f"`make lib` and `{TARGET}`, {CORNER}"

    def cell(value, scale, form):
        return "-" if value is None else format(value * scale, form)

    def row(figure, unit, values, scale, form, where=source):
        return (f"| {figure} | {unit} | "
                + " | ".join(cell(value, scale, form) for value in values) + f" | {where} |")

    ff, kit_ff = ours["ff"], table["ff"]
    both = ""
    if "clear_preset_var1" in ff and "clear_preset_var1" in kit_ff:
        both = (f" With clear and preset both asserted, the ff group of {name} gives "
                f"{ff['clear_preset_var1']} and {ff.get('clear_preset_var2')} "
                f"(clear_preset_var1 and clear_preset_var2), where {partner} gives "
                f"{kit_ff['clear_preset_var1']} and {kit_ff.get('clear_preset_var2')}.")
    lines = [f"# {name}", "",
             f"Figures of {name} beside {partner}, the kit's flip-flop of the same function, "
             f"at {CORNER}. The ep12 column is the ep12 tt Liberty and the kit table column the "
             f"kit's own tt Liberty. Delays are read at a clock slew of 53 ps and a load of "
             f"3.6 fF, and constraints at 53 ps on both pins, interpolated between table points "
             f"(the kit's constraint tables step from 10 ps to 500 ps). The two bench columns come "
             f"from one ngspice transient on each netlist that `signoff extract` wrote, with two "
             f"captures for clock to output and two clock pulses with the data held at the "
             f"stored value. Clock energy is rise plus fall drawn from the supplies, the larger "
             f"of the two stored values.{both} This page is generated by "
             f"`python -m epstick.datasheet`; do not edit it.", "",
             "| Figure | Unit | ep12 | ep12 bench | kit bench | kit table | Source |",
             "|---|---|---|---|---|---|---|"]
    lines.append(row("Area", "um2", (ours["area"], None, kit_cell_area, table["area"]), 1, "g",
                     "LEF, kit table from Liberty"))
    lines.append(row("Leakage, mean of the states", "pW",
                     (ours["leakage"], None, None, table["leakage"]), 1000, ".3g"))
    for pin, value in ours["capacitance"].items():
        lines.append(row(f"Input capacitance {pin}", "fF",
                         (value, None, None, table["capacitance"].get(pin)), 1000, ".3f"))
    clock = ours["clock"]
    arcs = sorted(ours["delays"].items(), key=lambda item: item[0][0] != clock)
    for arc, edges in arcs:
        for edge in ("rise", "fall"):
            if edge not in edges:
                continue
            values = (edges[edge], own_bench["delays"].get(arc, {}).get(edge),
                      kit_bench["delays"].get(arc, {}).get(edge),
                      table["delays"].get(arc, {}).get(edge))
            lines.append(row(f"Delay {arc[0]} to {arc[1]}, output {edge}, 53 ps slew, 3.6 fF",
                             "ps", values, 1000, ".1f",
                             benched if values[1] is not None else source))
    for key, edges in ours["constraints"].items():
        for edge in ("rise", "fall"):
            if edge in edges:
                lines.append(row(constraint_label(*key, edge), "ps",
                                 (edges[edge], None, None,
                                  table["constraints"].get(key, {}).get(edge)), 1000, ".1f"))
    lines.append(row(f"Energy {clock}, rise plus fall, 53 ps slew, data held", "fJ",
                     (ours["energy"][clock], own_bench["energy"].get(clock),
                      kit_bench["energy"].get(clock), table["energy"].get(clock)),
                     1000, ".2f", benched))
    lines.append("")
    return "\n".join(lines)


def partners(names=None):
    # Each selected cell that has a kit cell beside it: logic cells in the order of
    # PARTNERS, then flip-flops by their ff function
    sources = find_cells(ROOT / "cells", names)
    kit_text = kit_liberty() if any(source.flipflop for source in sources) else None
    flops = {}
    for source in sources:
        if source.flipflop:
            partner = flop_partner(source, kit_text)
            if partner:
                flops[source.name] = partner
        else:
            partner = PARTNERS.get(source.name)
        if partner is None:
            print(f"{source.name}: no kit cell to compare with, so no page", file=sys.stderr)
    selected = {source.name for source in sources}
    found = {name: partner for name, partner in PARTNERS.items() if name in selected}
    found.update(flops)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.datasheet")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib" / f"ep12__{CORNER}.lib"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheets"))
    parser.add_argument("--out", default=str(ROOT / "build" / "datasheets" / "pages"))
    parser.add_argument("--kit-store", default=str(ROOT / "build" / "kit" / CORNER),
                        help="kit cells' tables, kept for every library")
    parser.add_argument("--partners", action="store_true", help="print the kit cells and stop")
    parser.add_argument("cells", nargs="*", help="cells to compare (default: every cell)")
    args = parser.parse_args(argv)
    try:
        pairs = partners(args.cells or None)
        if args.partners:
            print(" ".join(pairs.values()))
            return 0
        problems = build(args, pairs)
    except (DatasheetError, LibertyError, BuildError, characterize.CharacterizeError,
            spice.SpiceError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    # Judge part of the library by the pending rows of its own cells and their kit cells
    listed = listed_misses()
    if args.cells and set(args.cells) != set(cell_names(ROOT / "cells")):
        listed = {key for key in listed if key.split("/")[0] in set(pairs) | set(pairs.values())}
    failures, misses = judge(problems, listed)
    for text in misses:
        print(f"listed miss: {text}")
    for text in failures:
        print(f"fail: {text}")
    return 1 if failures else 0


def clock_arcs(delays, clock, where):
    # (rise, fall) of every arc from the clock
    found = {}
    for arc, edges in delays.items():
        if arc[0] != clock:
            continue
        if "rise" not in edges or "fall" not in edges:
            raise DatasheetError(f"{where} {arc[0]} to {arc[1]}: no rise and fall delays")
        found[arc] = (edges["rise"], edges["fall"])
    return found


def flop_sheet(name, partner, ours_text, kit_text, clock, out):
    # Write a flip-flop's page; problems of both Liberty files against the clock bench
    ours, table = flop_figures(ours_text, name), flop_figures(kit_text, partner)
    for cell, read in ((name, ours), (partner, table)):
        for arc, edges in clock[cell]["delays"].items():
            for edge, value in edges.items():
                reference = read["delays"].get(arc, {}).get(edge, float("nan"))
                print(f"  {cell} {arc[0]} to {arc[1]} {edge}: clock bench {value * 1000:.1f} ps, "
                      f"Liberty {reference * 1000:.1f} ps")
        for pin, value in clock[cell]["energy"].items():
            print(f"  {cell} {pin} energy: clock bench {value * 1000:.2f} fJ, Liberty "
                  f"{read['energy'].get(pin, float('nan')) * 1000:.2f} fJ")
    problems = compare_flop(clock[name], ours, name)
    problems += compare_kit(clock_arcs(clock[partner]["delays"], table["clock"], partner),
                            clock_arcs(table["delays"], table["clock"], partner), partner)
    (out / f"{name}.md").write_text(flop_page(name, partner, ours, clock[name], clock[partner],
                                              table, kit_area(partner)))
    print(f"{name}: page written", flush=True)
    return problems


def build(args, pairs):
    ours_text = Path(args.lib).read_text() if Path(args.lib).is_file() else None
    if ours_text is None:
        raise DatasheetError(f"{args.lib}: no ep12 Liberty; run make lib first")
    kit_text = kit_liberty()
    extracted, work = Path(args.extracted), Path(args.work)
    kit_flop_names = set(kit_flops(kit_text))
    flop_pairs = {name: partner for name, partner in pairs.items() if partner in kit_flop_names}
    logic_pairs = {name: partner for name, partner in pairs.items()
                   if name not in flop_pairs and f'cell ("{partner}")' in kit_text
                   and liberty.cell_pins(kit_text, partner)}
    energy_cells = [(name, ours_text) for name in logic_pairs if f'cell ("{name}")' in ours_text]
    energy_cells += [(partner, kit_text) for partner in logic_pairs.values()]
    unlisted = [name for name in flop_pairs if f'cell ("{name}")' not in ours_text]
    if unlisted:
        raise DatasheetError(f"{', '.join(unlisted)}: not in {args.lib}; run make lib first")
    clock_cells = [(name, ours_text) for name in flop_pairs]
    clock_cells += [(partner, kit_text) for partner in flop_pairs.values()]

    # Run the kit, energy and clock benches in one pool
    print(f"running the benches on {len(logic_pairs)} kit cells, the energy benches on "
          f"{len(energy_cells)} cells and the clock benches on {len(clock_cells)} flip-flops",
          flush=True)
    kit_libraries, energy, clock = {}, {}, {}
    if logic_pairs or clock_cells:
        jobs = len(logic_pairs) + len(energy_cells) + len(clock_cells)
        with ProcessPoolExecutor(max_workers=charbase.workers(jobs)) as pool:
            kit_jobs = [pool.submit(run_kit, partner, extracted / f"{partner}.spice", work / partner,
                                    args.kit_store)
                        for partner in logic_pairs.values()]
            energy_jobs = [pool.submit(run_energy, cell, extracted / f"{cell}.spice", text,
                                       work / "energy" / cell)
                           for cell, text in energy_cells]
            clock_jobs = [pool.submit(run_clock_bench, cell, extracted / f"{cell}.spice", text,
                                      work / "clock" / cell)
                          for cell, text in clock_cells]
            for job in clock_jobs:
                cell, values = job.result()
                clock[cell] = values
                print(f"  {cell} clock bench: "
                      + ", ".join(f"{arc[0]} to {arc[1]} {edge} {value * 1000:.1f} ps"
                                  for arc, edges in values["delays"].items()
                                  for edge, value in edges.items())
                      + ", " + ", ".join(f"{pin} {value * 1000:.2f} fJ"
                                         for pin, value in values["energy"].items()), flush=True)
            for job in energy_jobs:
                cell, values = job.result()
                energy[cell] = values
                print(f"  {cell} energy: " + (", ".join(f"{pin} {value * 1000:.2f} fJ"
                                                        for pin, value in values.items())
                                               or "no input"), flush=True)
            for job in kit_jobs:
                cell, _, text, kept = job.result()
                kit_libraries[cell] = text
                print(f"  {cell} {'taken from ' + args.kit_store if kept else 'done'}", flush=True)

    problems = []
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, partner in pairs.items():
        if name in flop_pairs:
            problems += flop_sheet(name, partner, ours_text, kit_text, clock, out)
            continue
        ours = figures(ours_text, name) if f'cell ("{name}")' in ours_text else None
        theirs = figures(kit_libraries[partner], partner) if partner in kit_libraries else None
        table = liberty_figures(kit_text, partner)
        if ours and name in energy:
            ours["energy"] = energy[name]
        if theirs:
            theirs["energy"] = energy.get(partner, {})
            for arc, (rise, fall) in theirs["delays"].items():
                kit_rise, kit_fall = table["delays"].get(arc, (float("nan"), float("nan")))
                print(f"  {partner} {arc[0]} to {arc[1]}: bench {rise * 1000:.1f} and "
                      f"{fall * 1000:.1f} ps, kit table {kit_rise * 1000:.1f} and "
                      f"{kit_fall * 1000:.1f} ps (rise and fall)")
            problems += compare_kit(theirs["delays"], table["delays"], partner)
        (out / f"{name}.md").write_text(page(name, partner, ours, theirs, table,
                                             kit_area(partner)))
        if ours and theirs and ours["by_load"]:
            (out / f"{name}.svg").write_text(plot(name, ours["by_load"], theirs["by_load"], partner))
        print(f"{name}: page written", flush=True)

    # Compare the inverter with hand figures only when it is selected
    if "ep12_inv_1" not in pairs:
        print("ep12_inv_1 is not selected: no hand comparison of its capacitance and energy")
        return problems
    inverter = figures(ours_text, "ep12_inv_1")["capacitance"]["A"] * 1000
    hand = hand_input_capacitance([0.65, 1.00], 0.15)
    print(f"ep12_inv_1 A: {inverter:.3f} fF measured, {hand:.3f} fF of gate oxide by hand")
    problems += compare_hand(inverter, hand)
    if "A" not in energy.get("ep12_inv_1", {}):
        raise DatasheetError("ep12_inv_1: the energy bench gave no figure for A")
    hand_energy = hand_switching_energy(extracted / "ep12_inv_1.spice",
                                        vdd=spice.CORNERS[CORNER].vdd)
    print(f"ep12_inv_1 A: {energy['ep12_inv_1']['A'] * 1000:.2f} fJ of switching energy "
          f"measured, {hand_energy * 1000:.2f} fJ by hand")
    problems += compare_energy(energy["ep12_inv_1"]["A"], hand_energy)
    return problems


if __name__ == "__main__":
    sys.exit(main())
