# What both characterisers share: table axes, thresholds, step control,
# the netlist check, the worst-of rule and the Liberty number forms.
# epstick.seqchar and epstick.characterize import this module; it imports neither.

import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class CharacterizeError(Exception):
    pass


# Table axes: input slew (ns, 20% to 80%) by output load (pF)
SLEWS = (0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5)
LOADS = (0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813)

# The kit's thresholds, with a straight input ramp
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Pin capacitance is taken on this slew and load
CAP_SLEW, CAP_LOAD = SLEWS[2], LOADS[0]

# Least leakage written, in nW (1 fW). The operating point leaves a rounding
# residue of up to 0.11 fW of either sign on a cell with no leakage path, so a
# figure under the floor is written at the floor, and one further below zero
# than the floor is a broken bench.
LEAKAGE_FLOOR = 1e-6

# Step control. ngspice picks each step from its error estimate. The charge
# tolerance is far below the default 10 fC, because a _1 cell moves about
# 2 fC, and no step is longer than a fiftieth of the run.
STEP_OPTIONS = "chgtol=1e-18 trtol=1 reltol=5e-5"
RUN_STEPS = 50

POWERS = ("VDD", "VPWR", "VPB")
GROUNDS = ("VSS", "VGND", "VNB")


def ramp_of(slew):
    # Full ramp (ns) of a 20% to 80% slew (ns): 0.6 ns of slew is a 1.0 ns ramp
    return slew / (SLEW_HIGH - SLEW_LOW)


def workers(jobs, asked=None):
    # Workers for a pool: those asked for, else one a core that this process may use
    if asked is not None:
        if asked < 1:
            raise CharacterizeError(f"{asked} workers: at least one is needed")
        return asked
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return max(1, min(jobs, cores or 1))


def save_line(cell):
    # Store only what the measures read: storing every net of every transient
    # takes time, and no figure depends on it
    vectors = [f"v({name.lower()})" for name in cell.inputs + cell.outputs]
    vectors += [f"i(v{pin.lower()})" for pin in cell.inputs]
    vectors += [f"i(vsup_{name.lower()})" for name in cell.powers]
    return "save " + " ".join(vectors)


def check_netlist(path, cell):
    # The extracted subcircuit must exist with the schematic's ports in order
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"{path}: no extracted netlist for {cell.name}; "
                                f"run signoff extract first")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{cell.name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharacterizeError(f"{path}: no .subckt {cell.name}")
    ports = match.group(1).split()
    if ports != cell.ports:
        raise CharacterizeError(f"{path}: ports {' '.join(ports)} differ from "
                                f"{' '.join(cell.ports)}")
    if not re.search(rf"^\.ends", text, re.M | re.I):
        raise CharacterizeError(f"{path}: the subcircuit never ends")


def slowest(values):
    # The largest of the side states' values; both orders give the same
    if not values:
        raise CharacterizeError("no side state to choose from")
    return max(values)


def leakage_figure(results, name):
    # One input state's leakage in nW, raised to the floor
    value = results.get(name)
    if value is None:
        raise CharacterizeError(f"no leakage measure {name}")
    if not math.isfinite(value) or value < -LEAKAGE_FLOOR:
        raise CharacterizeError(f"{name} is {value:g} nW, beyond the residue of the "
                                f"operating point")
    return max(value, LEAKAGE_FLOOR)


# Liberty number forms

def when_text(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def number(value):
    return f"{value:.10f}"


def row_text(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_text(kind, template, values, indent):
    pad = " " * indent
    rows = [values[index * len(LOADS):(index + 1) * len(LOADS)] for index in range(len(SLEWS))]
    lines = [f"{pad}{kind} (\"{template}\") {{",
             f"{pad}    index_1({row_text(SLEWS)});",
             f"{pad}    index_2({row_text(LOADS)});",
             f"{pad}    values(" + (", \\\n" + pad + "        ").join(row_text(row) for row in rows)
             + ");",
             f"{pad}}}"]
    return lines


def pg_pins(cell):
    kinds = {"VDD": ("primary_power", "VPB"), "VSS": ("primary_ground", "VNB"),
             "VPB": ("nwell", None), "VNB": ("pwell", None)}
    lines = []
    for name in cell.ports:
        if name not in kinds:
            continue
        kind, bias = kinds[name]
        lines += [f"        pg_pin (\"{name}\") {{", f"            pg_type : \"{kind}\";",
                  f"            voltage_name : \"{name}\";"]
        if bias and bias in cell.ports:
            lines.append(f"            related_bias_pin : \"{bias}\";")
        if kind in ("nwell", "pwell"):
            lines.append("            physical_connection : \"device_layer\";")
        lines.append("        }")
    return lines
