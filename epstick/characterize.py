# Liberty from ngspice on the extracted netlists

import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from epstick import logic, seqchar, spice
from epstick.build import BuildError, find_cells
from epstick.charbase import (CAP_LOAD, CAP_SLEW, DELAY_SHARE, GROUNDS, LEAKAGE_FLOOR,  # noqa: F401
                              LOADS, POWERS, ROOT, SLEW_HIGH, SLEW_LOW, SLEWS, CharacterizeError,
                              check_netlist, leakage_figure, number, pg_pins, ramp_of, row_text,
                              slowest, table_text, when_text, RUN_STEPS, STEP_OPTIONS,
                              save_line)
from epstick.charbase import workers as count_workers

LIBRARY = "ep12"


@dataclass
class Arc:
    pin: str
    output: str
    sense: str                 # negative_unate or positive_unate
    sides: list                # side states that let the pin switch the output


@dataclass
class CellModel:
    name: str
    ports: list
    directions: dict
    function: dict
    area: float
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    arcs: list = field(default_factory=list)

    @property
    def powers(self):
        return [name for name in self.ports if name in POWERS]

    @property
    def grounds(self):
        return [name for name in self.ports if name in GROUNDS]


def arcs_of(inputs, function):
    # Every input that can switch an output, with the side states that let it
    arcs = []
    for output, text in function.items():
        tree = logic.parse(text)
        unknown = logic.pins(tree) - set(inputs)
        if unknown:
            raise CharacterizeError(f"the function of {output} reads {', '.join(sorted(unknown))}, "
                                    f"which is no input")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            sides, senses = [], set()
            for side in logic.states(others):
                low = logic.evaluate(tree, dict(side, **{pin: False}))
                high = logic.evaluate(tree, dict(side, **{pin: True}))
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if len(senses) > 1:
                raise CharacterizeError(f"{pin} to {output} is not unate; such arcs are not "
                                        f"characterised")
            if sides:
                arcs.append(Arc(pin, output, senses.pop(), sides))
    return arcs


def model_of(source, area):
    return model(source.name, list(source.ports), dict(source.directions),
                 dict(source.function), area)


def model(name, ports, directions, function, area):
    inputs = [pin for pin in ports if directions[pin] == "INPUT"]
    outputs = [pin for pin in ports if directions[pin] == "OUTPUT"]
    cell = CellModel(name, ports, directions, function, area, inputs, outputs)
    cell.arcs = arcs_of(inputs, function) if outputs else []
    return cell


# Decks



def window(slew, load):
    # Time for the output to settle after one edge, in ns
    return 2.0 + 50.0 * load + 2.0 * slew


def pwl(points):
    # An alter of a source's PWL from (ns, V) points
    return "[ " + " ".join(f"{time * 1e-9:.6g} {volts:g}" for time, volts in points) + " ]"


class Deck:
    def __init__(self, cell, corner, netlist):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        self.lines = []
        self.expected = []

    def levels(self, values):
        # Hold each named input at its level
        vdd = self.corner.vdd
        return [f"alter @v{pin.lower()}[pwl] = {pwl([(0, vdd if level else 0), (1, vdd if level else 0)])}"
                for pin, level in values.items()]

    def expect(self, name, expression):
        self.expected.append(name)
        self.lines.append(f'echo "{name} = $&{expression}"')

    def header(self):
        cell, vdd = self.cell, self.corner.vdd
        nodes = " ".join(name.lower() for name in cell.ports)
        lines = [f"* {cell.name} characterisation at {self.corner.name}"]
        lines += spice.model_lines(self.corner)
        lines += [f".option {STEP_OPTIONS}", f".include {self.netlist}", f"xdut {nodes} {cell.name}"]
        lines += [f"vsup_{name.lower()} {name.lower()} 0 {vdd:g}" for name in cell.powers]
        lines += [f"vsup_{name.lower()} {name.lower()} 0 0" for name in cell.grounds]
        lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        lines += [f"cload_{out.lower()} {out.lower()} 0 1f" for out in cell.outputs]
        return lines

    def supply_current(self):
        if not self.cell.powers:
            raise CharacterizeError(f"{self.cell.name}: no supply port among {', '.join(POWERS)}")
        return " + ".join(f"i(vsup_{name.lower()})" for name in self.cell.powers)

    def leakage(self):
        # Supply power in each input state, in nW
        for index, state in enumerate(logic.states(self.cell.inputs)):
            self.lines += self.levels(state) + ["op",
                                                f"let leak{index} = -({self.supply_current()}) "
                                                f"* {self.corner.vdd:g} * 1e9"]
            self.expect(f"leak{index}", f"leak{index}")
            self.lines.append("destroy all")

    def edges(self, pin, side, slew, load):
        # A rising then a falling ramp on pin, each with time to settle: (t1, t2, stop)
        vdd = self.corner.vdd
        ramp = ramp_of(slew)
        settle = window(slew, load)
        t1, t2 = 0.05, 0.05 + ramp + settle
        stop = t2 + ramp + settle
        step = stop / RUN_STEPS
        ramps = pwl([(0, 0), (t1, 0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0)])
        self.lines += self.levels(side) + [
            f"alter @v{pin.lower()}[pwl] = {ramps}",
            *(f"alter cload_{out.lower()} = {load * 1e-12:g}" for out in self.cell.outputs),
            f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n"]
        return t1, t2, stop

    def timing(self, arc_index, arc, side_index, side, slew, load, point):
        vdd = self.corner.vdd
        t1, t2, stop = self.edges(arc.pin, side, slew, load)
        out, pin = arc.output.lower(), arc.pin.lower()
        first = "fall" if arc.sense == "negative_unate" else "rise"
        second = "rise" if first == "fall" else "fall"
        mid, low, high = DELAY_SHARE * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
        tag = f"a{arc_index}s{side_index}p{point}"
        self.lines += [
            f"meas tran d{first}_{tag} trig v({pin}) val={mid:g} rise=1 "
            f"targ v({out}) val={mid:g} {first}=1",
            f"meas tran d{second}_{tag} trig v({pin}) val={mid:g} fall=1 "
            f"targ v({out}) val={mid:g} {second}=1",
            f"meas tran sfall_{tag} trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1",
            f"meas tran srise_{tag} trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1",
            f"let supply = {self.supply_current()}",
            f"meas tran qa_{tag} integ supply from={t1}n to={t2:.6g}n",
            f"meas tran qb_{tag} integ supply from={t2:.6g}n to={stop:.6g}n",
            f"meas tran la_{tag} find v({out}) at={t1}n",
            f"meas tran lb_{tag} find v({out}) at={t2:.6g}n",
            f"meas tran lc_{tag} find v({out}) at={stop - 0.001:.6g}n",
        ]
        for name in (f"dfall_{tag}", f"drise_{tag}", f"sfall_{tag}", f"srise_{tag}",
                     f"qa_{tag}", f"qb_{tag}"):
            self.expect(name, name)

        # Echo the output levels under names of their own; a find measure prints its own
        for name in ("a", "b", "c"):
            self.expect(f"y{name}_{tag}", f"l{name}_{tag}")
        self.lines.append("destroy all")

    def capacitance(self, pin_index, pin, side_index, side):
        t1, t2, stop = self.edges(pin, side, CAP_SLEW, CAP_LOAD)
        tag = f"c{pin_index}s{side_index}"
        self.lines += [
            f"meas tran qrise_{tag} integ i(v{pin.lower()}) from={t1}n to={t2:.6g}n",
            f"meas tran qfall_{tag} integ i(v{pin.lower()}) from={t2:.6g}n to={stop:.6g}n",
        ]
        self.expect(f"qrise_{tag}", f"qrise_{tag}")
        self.expect(f"qfall_{tag}", f"qfall_{tag}")
        self.lines.append("destroy all")

    def text(self):
        cell = self.cell
        self.lines = []
        self.expected = []
        self.leakage()
        for pin_index, pin in enumerate(cell.inputs):
            sides = next((arc.sides for arc in cell.arcs if arc.pin == pin), None)
            for side_index, side in enumerate(sides or [{}]):
                self.capacitance(pin_index, pin, side_index, side)
        for arc_index, arc in enumerate(cell.arcs):
            for side_index, side in enumerate(arc.sides):
                point = 0
                for slew in SLEWS:
                    for load in LOADS:
                        self.timing(arc_index, arc, side_index, side, slew, load, point)
                        point += 1
        return self.whole()

    def whole(self):
        body = [".control", "set noaskquit", self.saved()] + self.lines + ["quit", ".endc", ".end"]
        return "\n".join(self.header() + body) + "\n"

    def saved(self):
        return save_line(self.cell)


# Results





def tables(cell, corner, results):
    vdd = corner.vdd
    leakage = [leakage_figure(results, f"leak{index}") for index in range(2 ** len(cell.inputs))]
    capacitance = {}
    for pin_index, pin in enumerate(cell.inputs):
        rises, falls = [], []
        for key, value in results.items():
            if key.startswith(f"qrise_c{pin_index}s"):
                rises.append(abs(value) / vdd * 1e12)
            if key.startswith(f"qfall_c{pin_index}s"):
                falls.append(abs(value) / vdd * 1e12)
        capacitance[pin] = (slowest(rises), slowest(falls))

    timing = []
    for arc_index, arc in enumerate(cell.arcs):
        first = "fall" if arc.sense == "negative_unate" else "rise"
        table = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition",
                                       "fall_transition", "rise_power", "fall_power")}
        for point in range(len(SLEWS) * len(LOADS)):
            load = LOADS[point % len(LOADS)]
            values = {name: [] for name in table}
            for side_index in range(len(arc.sides)):
                tag = f"a{arc_index}s{side_index}p{point}"
                values["cell_rise"].append(results[f"drise_{tag}"] * 1e9)
                values["cell_fall"].append(results[f"dfall_{tag}"] * 1e9)
                values["rise_transition"].append(results[f"srise_{tag}"] * 1e9)
                values["fall_transition"].append(results[f"sfall_{tag}"] * 1e9)
                first_energy = -results[f"qa_{tag}"] * vdd * 1e12
                second_energy = -results[f"qb_{tag}"] * vdd * 1e12
                levels = [results[f"{name}_{tag}"] for name in ("ya", "yb", "yc")]

                # The supply charges the load on the output's rising edge. The
                # load's share is taken from the output's own swing over the
                # window, because at the largest loads the output is still a few
                # millivolts short of the rail when the window ends.
                if first == "fall":
                    rise_energy, fall_energy, swing = second_energy, first_energy, levels[2] - levels[1]
                else:
                    rise_energy, fall_energy, swing = first_energy, second_energy, levels[1] - levels[0]
                values["rise_power"].append(rise_energy - load * vdd * swing)
                values["fall_power"].append(fall_energy)
            for name in table:
                table[name].append(slowest(values[name]))
        timing.append((arc, table))
    return leakage, capacitance, timing


def run_cell(cell, corner, netlist, work_dir):
    check_netlist(netlist, cell)
    deck = Deck(cell, corner, netlist)
    text = deck.text()
    started = time.monotonic()
    results = spice.run(text, work_dir, [name.lower() for name in deck.expected])
    return tables(cell, corner, results), time.monotonic() - started


def transient_count(cell):
    # Transients of a combinational deck: every table point and capacitance bench
    points = len(SLEWS) * len(LOADS)
    timing = sum(len(arc.sides) * points for arc in cell.arcs)
    benches = 0
    for pin in cell.inputs:
        sides = next((arc.sides for arc in cell.arcs if arc.pin == pin), None)
        benches += len(sides or [{}])
    return timing + benches


# Liberty











def cell_text(cell, results):
    if not results:
        raise CharacterizeError(f"{cell.name}: no results to write")
    leakage, capacitance, timing = results
    lines = [f"    cell (\"{cell.name}\") {{", f"        area : {cell.area:.4f};",
             f"        cell_leakage_power : {number(sum(leakage) / len(leakage))};"]
    if cell.inputs:
        for index, state in enumerate(logic.states(cell.inputs)):
            lines += ["        leakage_power () {", f"            value : {number(leakage[index])};",
                      f"            when : \"{when_text(state)}\";", "        }"]
    lines += pg_pins(cell)
    power = "VDD" if "VDD" in cell.ports else None
    ground = "VSS" if "VSS" in cell.ports else None
    related = ([f"            related_power_pin : \"{power}\";",
                f"            related_ground_pin : \"{ground}\";"] if power and ground else [])
    for pin in cell.inputs:
        rise, fall = capacitance[pin]
        lines += [f"        pin (\"{pin}\") {{", "            direction : \"input\";",
                  f"            capacitance : {number((rise + fall) / 2)};",
                  f"            rise_capacitance : {number(rise)};",
                  f"            fall_capacitance : {number(fall)};",
                  f"            max_transition : {number(SLEWS[-1])};"] + related + ["        }"]
    for output in cell.outputs:
        lines += [f"        pin (\"{output}\") {{", "            direction : \"output\";",
                  f"            function : \"{cell.function[output]}\";"] + related
        arcs = [(arc, table) for arc, table in timing if arc.output == output]
        if arcs:
            lines.append(f"            max_capacitance : {number(LOADS[-1])};")
        for arc, table in arcs:
            lines += ["            internal_power () {",
                      f"                related_pin : \"{arc.pin}\";"]
            for name in ("rise_power", "fall_power"):
                lines += table_text(name, "power_7_7", table[name], 16)
            lines += ["            }", "            timing () {",
                      f"                related_pin : \"{arc.pin}\";",
                      f"                timing_sense : \"{arc.sense}\";",
                      "                timing_type : \"combinational\";"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table_text(name, "delay_7_7", table[name], 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def liberty(corner, cells, results):
    name = f"{LIBRARY}__{corner.name}"
    axes = [f"        variable_1 : \"input_net_transition\";",
            f"        variable_2 : \"total_output_net_capacitance\";",
            f"        index_1({row_text(SLEWS)});", f"        index_2({row_text(LOADS)});"]
    power_axes = [axes[0].replace("input_net_transition", "input_transition_time")] + axes[1:]
    lines = [f"/* {name}: written by epstick.characterize from ngspice runs on the netlists",
             "   of signoff extract, with the kit's combined models */",
             f"library (\"{name}\") {{",
             "    technology (\"cmos\");",
             "    delay_model : \"table_lookup\";",
             "    time_unit : \"1ns\";",
             "    voltage_unit : \"1V\";",
             "    current_unit : \"1mA\";",
             "    pulling_resistance_unit : \"1kohm\";",
             "    leakage_power_unit : \"1nW\";",
             "    capacitive_load_unit (1, pf);",
             f"    nom_process : 1;",
             f"    nom_voltage : {corner.vdd:g};",
             f"    nom_temperature : {corner.temp:g};",
             f"    operating_conditions (\"{corner.name}\") {{",
             f"        process : 1;", f"        voltage : {corner.vdd:g};",
             f"        temperature : {corner.temp:g};", "    }",
             f"    default_operating_conditions : \"{corner.name}\";",
             f"    voltage_map (\"VDD\", {corner.vdd:g});", "    voltage_map (\"VSS\", 0);",
             f"    voltage_map (\"VPB\", {corner.vdd:g});", "    voltage_map (\"VNB\", 0);",
             f"    input_threshold_pct_rise : {DELAY_SHARE * 100:g};",
             f"    input_threshold_pct_fall : {DELAY_SHARE * 100:g};",
             f"    output_threshold_pct_rise : {DELAY_SHARE * 100:g};",
             f"    output_threshold_pct_fall : {DELAY_SHARE * 100:g};",
             f"    slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
             f"    slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
             f"    slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
             f"    slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
             "    slew_derate_from_library : 1;",
             "    default_max_transition : 1.5;",
             "    lu_table_template (\"delay_7_7\") {"] + axes + ["    }",
             "    power_lut_template (\"power_7_7\") {"] + power_axes + ["    }"]
    lines += seqchar.templates()
    for cell in cells:
        if isinstance(cell, seqchar.FlopModel):
            lines += seqchar.cell_text(cell, results.get(cell.name))
        else:
            lines += cell_text(cell, results.get(cell.name))
    lines.append("}")
    return "\n".join(lines) + "\n"


# Runs

def lef_area(name, lef_dir):
    text = (Path(lef_dir) / f"{name}.lef").read_text()
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not match:
        raise CharacterizeError(f"{lef_dir}/{name}.lef: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def work_item(cell, corner, netlist, work_dir):
    if isinstance(cell, seqchar.FlopModel):
        return cell.name, corner.name, *seqchar.run_cell(cell, corner, netlist, work_dir)
    return cell.name, corner.name, *run_cell(cell, corner, netlist, work_dir), transient_count(cell)


def estimate(cell):
    # Transients a deck is expected to run, to start the longest first
    if isinstance(cell, seqchar.FlopModel):
        return seqchar.estimate(cell)
    return transient_count(cell)


def cell_models(lef_dir, names=None):
    # Every cell, or the named ones, with its area from the built LEF
    models = []
    for source in find_cells(ROOT / "cells", names):
        area = lef_area(source.name, lef_dir)
        if source.flipflop:
            models.append(seqchar.model_of(source, area))
        else:
            models.append(model_of(source, area))
    return models


def characterize(corner_names, out_dir, extracted_dir, lef_dir, work_root, workers=None,
                 names=None):
    cells = cell_models(lef_dir, names)
    corners = []
    for name in corner_names:
        if name not in spice.CORNERS:
            raise CharacterizeError(f"unknown corner {name}")
        corners.append(spice.CORNERS[name])
    jobs = [(cell, corner) for corner in corners for cell in cells]
    workers = count_workers(len(jobs), workers)
    print(f"characterising {len(jobs)} cell corners with {workers} workers", flush=True)

    # Submit the longest decks first, so that no flip-flop starts last
    jobs.sort(key=lambda job: -estimate(job[0]))
    results = {corner.name: {} for corner in corners}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work_item, cell, corner, Path(extracted_dir) / f"{cell.name}.spice",
                               Path(work_root) / cell.name / corner.name)
                   for cell, corner in jobs]
        for done, future in enumerate(as_completed(futures), 1):
            name, corner_name, result, seconds, transients = future.result()
            results[corner_name][name] = result
            print(f"[{done}/{len(jobs)}] {name} at {corner_name}: {transients} transients, "
                  f"{seconds:.1f} s", flush=True)
    paths = []
    for corner in corners:
        path = Path(out_dir) / f"{LIBRARY}__{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty(corner, cells, results[corner.name]))
        paths.append(path)
        print(f"wrote {path}", flush=True)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.characterize")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--work", default=str(ROOT / "build" / "char"))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells to characterise (default: every cell)")
    args = parser.parse_args(argv)
    try:
        characterize(args.corners, args.out, args.extracted, args.lef, args.work, args.workers,
                     args.cells)
    except (CharacterizeError, BuildError, spice.SpiceError, logic.FunctionError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
