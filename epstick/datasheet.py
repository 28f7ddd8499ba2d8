# Datasheets: each ep12 cell beside its nearest sky130_fd_sc_hd cell

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from epstick import characterize, liberty, spice
from epstick.build import BuildError, cell_names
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


def kit_area(cell):
    text = kit_file("lef", f"{KIT}.lef").read_text()
    match = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise DatasheetError(f"{cell}: no SIZE in the kit's LEF")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def netlist_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no extracted netlist of {cell}; run signoff extract")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {cell}")
    return match.group(1).split()


def kit_model(cell, netlist, text):
    # The kit cell as the characteriser sees it: ports from the netlist, pins from Liberty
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
    model = kit_model(cell, netlist, kit_liberty())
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


def page(name, partner, ours, theirs, kit_cell_area):
    source = f"`{TARGET}`, {CORNER}"
    lines = [f"# {name}", "",
             f"Figures of {name} beside {partner}, its nearest cell in the kit. Both columns come "
             f"from the same ngspice benches of `epstick.characterize` on netlists that "
             f"`signoff extract` wrote, at {CORNER}. This page is generated by "
             f"`python -m epstick.datasheet`; do not edit it.", "",
             "| Figure | Unit | ep12 | kit | Source |", "|---|---|---|---|---|"]
    area = ours["area"] if ours else None
    lines.append(f"| Area | um2 | {area if area is not None else '-'} | {kit_cell_area} | LEF |")
    if ours and theirs:
        lines.append(f"| Leakage, mean of the input states | pW | {ours['leakage'] * 1000:.3g} | "
                     f"{theirs['leakage'] * 1000:.3g} | {source} |")
        for pin, value in ours["capacitance"].items():
            other = theirs["capacitance"].get(pin)
            lines.append(f"| Input capacitance {pin} | fF | {value * 1000:.3f} | "
                         f"{other * 1000 if other is not None else float('nan'):.3f} | {source} |")
        for arc, (rise, fall) in ours["delays"].items():
            other = theirs["delays"].get(arc, (float("nan"), float("nan")))
            for edge, mine, kit in (("rise", rise, other[0]), ("fall", fall, other[1])):
                lines.append(f"| Delay {arc[0]} to {arc[1]}, output {edge}, 53 ps slew, 3.6 fF | ps | "
                             f"{mine * 1000:.1f} | {kit * 1000:.1f} | {source} |")
        if ours["by_load"]:
            lines += ["", f"![Delay against load]({name}.svg)"]
    elif ours:
        lines.append(f"| Leakage | pW | {ours['leakage'] * 1000:.3g} | - | {source} |")
    lines.append("")
    return "\n".join(lines)


def partners(names=None):
    # Each selected cell that has a kit cell beside it, in the order of PARTNERS
    selected = cell_names(ROOT / "cells", names)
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
    logic = {name: partner for name, partner in pairs.items()
             if f'cell ("{partner}")' in kit_text and liberty.cell_pins(kit_text, partner)}
    jobs = [(partner, Path(args.extracted) / f"{partner}.spice", Path(args.work) / partner)
            for partner in logic.values()]
    print(f"running the benches on {len(jobs)} kit cells", flush=True)
    kit_libraries = {}
    if jobs:
        with ProcessPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
            for cell, _, text in pool.map(run_kit, *zip(*jobs)):
                kit_libraries[cell] = text
                print(f"  {cell} done", flush=True)

    problems = []
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, partner in pairs.items():
        ours = figures(ours_text, name) if f'cell ("{name}")' in ours_text else None
        theirs = figures(kit_libraries[partner], partner) if partner in kit_libraries else None
        if theirs:
            kit_tables = liberty.delays(kit_text, partner)
            for arc, (rise, fall) in theirs["delays"].items():
                kit_rise, kit_fall = kit_tables.get(arc, (float("nan"), float("nan")))
                print(f"  {partner} {arc[0]} to {arc[1]}: bench {rise * 1000:.1f} and "
                      f"{fall * 1000:.1f} ps, kit table {kit_rise * 1000:.1f} and "
                      f"{kit_fall * 1000:.1f} ps (rise and fall)")
            problems += compare_kit(theirs["delays"], kit_tables, partner)
        (out / f"{name}.md").write_text(page(name, partner, ours, theirs, kit_area(partner)))
        if ours and theirs and ours["by_load"]:
            (out / f"{name}.svg").write_text(plot(name, ours["by_load"], theirs["by_load"], partner))
        print(f"{name}: page written", flush=True)

    # Compare the inverter's input capacitance by hand only when it is selected
    if "ep12_inv_1" not in pairs:
        print("ep12_inv_1 is not selected: no hand comparison of its input capacitance")
        return problems
    inverter = figures(ours_text, "ep12_inv_1")["capacitance"]["A"] * 1000
    hand = hand_input_capacitance([0.65, 1.00], 0.15)
    print(f"ep12_inv_1 A: {inverter:.3f} fF measured, {hand:.3f} fF of gate oxide by hand")
    problems += compare_hand(inverter, hand)
    return problems


if __name__ == "__main__":
    sys.exit(main())
