# Datasheets: each ep12 cell beside its nearest sky130_fd_sc_hd cell

import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from epstick import characterize, liberty, logic, spice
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


def run_kit(cell, netlist, work_dir):
    model = netlist_model(cell, netlist, kit_liberty())
    corner = spice.CORNERS[CORNER]
    results, _ = characterize.run_cell(model, corner, netlist, work_dir)
    return cell, model, characterize.liberty(corner, [model], {cell: results})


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
        body = [".control", "set noaskquit"] + self.lines + ["quit", ".endc", ".end"]
        return "\n".join(self.header() + body) + "\n"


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


def partners(names=None):
    # Each selected cell that has a kit cell beside it, in the order of PARTNERS
    sources = characterize.combinational(find_cells(ROOT / "cells", names), sys.stderr)
    selected = [source.name for source in sources]
    for name in selected:
        if name not in PARTNERS:
            print(f"{name}: no kit cell to compare with, so no page", file=sys.stderr)
    return {name: partner for name, partner in PARTNERS.items() if name in selected}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.datasheet")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib" / f"ep12__{CORNER}.lib"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheets"))
    parser.add_argument("--out", default=str(ROOT / "build" / "datasheets" / "pages"))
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


def build(args, pairs):
    ours_text = Path(args.lib).read_text() if Path(args.lib).is_file() else None
    if ours_text is None:
        raise DatasheetError(f"{args.lib}: no ep12 Liberty; run make lib first")
    kit_text = kit_liberty()
    extracted, work = Path(args.extracted), Path(args.work)
    logic_pairs = {name: partner for name, partner in pairs.items()
                   if f'cell ("{partner}")' in kit_text and liberty.cell_pins(kit_text, partner)}
    energy_cells = [(name, ours_text) for name in logic_pairs if f'cell ("{name}")' in ours_text]
    energy_cells += [(partner, kit_text) for partner in logic_pairs.values()]

    # Run the kit benches and the energy benches of both sides in one pool
    print(f"running the benches on {len(logic_pairs)} kit cells and the energy benches on "
          f"{len(energy_cells)} cells", flush=True)
    kit_libraries, energy = {}, {}
    if logic_pairs:
        with ProcessPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            kit_jobs = [pool.submit(run_kit, partner, extracted / f"{partner}.spice", work / partner)
                        for partner in logic_pairs.values()]
            energy_jobs = [pool.submit(run_energy, cell, extracted / f"{cell}.spice", text,
                                       work / "energy" / cell)
                           for cell, text in energy_cells]
            for job in energy_jobs:
                cell, values = job.result()
                energy[cell] = values
                print(f"  {cell} energy: " + (", ".join(f"{pin} {value * 1000:.2f} fJ"
                                                        for pin, value in values.items())
                                               or "no input"), flush=True)
            for job in kit_jobs:
                cell, _, text = job.result()
                kit_libraries[cell] = text
                print(f"  {cell} done", flush=True)

    problems = []
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, partner in pairs.items():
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
