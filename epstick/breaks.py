# Least diffusion breaks by enumeration, apart from epstick.order
#
# Columns and breaks are counted as epstick.order states them: a column holds
# at most one p finger and one n finger, of any gates; a row breaks where it
# starts a new chain of fingers after an earlier one; a place counts once
# whichever rows break there; the fingers of one device stay in neighbouring
# columns of their row, in finger order.

import argparse
import importlib.util
import itertools
import sys
from pathlib import Path

import networkx as nx

from epstick import devices, fold
from epstick.build import BuildError, cell_names
from epstick.template import EP12

ROOT = Path(__file__).resolve().parent.parent
SHARE_GOAL = 0.90


class BreaksError(Exception):
    pass


def row_graph(fingers):
    # Diffusion nets as vertices, fingers as edges labelled by their gate
    graph = nx.MultiGraph()
    for finger in fingers:
        device = finger.device
        graph.add_edge(device.source, device.drain, key=(device.name, finger.index),
                       gate=device.gate)
    return graph


def euler_bound(fingers):
    # Fewest trails that cover a row's graph, less one: a lower bound on its breaks
    graph = row_graph(fingers)
    if graph.number_of_edges() == 0:
        return 0
    trails = 0
    for nodes in nx.connected_components(graph):
        part = graph.subgraph(nodes)
        if nx.has_eulerian_path(part):
            trails += 1
        else:
            odd = sum(1 for _, degree in part.degree() if degree % 2)
            trails += odd // 2
    return trails - 1


def row_break_sets(sequence):
    # Every set of break places one row can have over the flips of its fingers
    present = [index for index, finger in enumerate(sequence) if finger is not None]
    results = set()
    for flips in itertools.product((0, 1), repeat=len(present)):
        places, last_end, last_index = set(), None, None
        for index, flip in zip(present, flips):
            device = sequence[index].device
            left, right = (device.drain, device.source) if flip else (device.source, device.drain)
            if last_index is not None and (last_index != index - 1 or last_end != left):
                places.add(index)
            last_end, last_index = right, index
        results.add(frozenset(places))
    return results


def keeps_devices_together(row):
    placed = {}
    for index, finger in enumerate(row):
        if finger is None:
            continue
        name = finger.device.name
        if name in placed:
            if placed[name] != (index - 1, finger.index - 1):
                return False
        elif finger.index != 0:
            return False
        placed[name] = (index, finger.index)
    return True


def columnings(p_fingers, n_fingers):
    # Every set of columns: each p finger shares a column with one n finger or stands alone
    for size in range(0, min(len(p_fingers), len(n_fingers)) + 1):
        for p_chosen in itertools.combinations(p_fingers, size):
            for n_chosen in itertools.permutations(n_fingers, size):
                columns = list(zip(p_chosen, n_chosen))
                columns += [(finger, None) for finger in p_fingers if finger not in p_chosen]
                columns += [(None, finger) for finger in n_fingers if finger not in n_chosen]
                yield columns


def least(counts):
    # The smallest of a list of counts; an empty list has none
    if not counts:
        raise BreaksError("no gate order to count")
    return min(counts)


def least_breaks(fingers):
    p_fingers = [finger for finger in fingers if finger.kind == "p"]
    n_fingers = [finger for finger in fingers if finger.kind == "n"]
    counts = []
    for columns in columnings(p_fingers, n_fingers):
        for order in set(itertools.permutations(range(len(columns)))):
            p_row = [columns[index][0] for index in order]
            n_row = [columns[index][1] for index in order]
            if not keeps_devices_together(p_row) or not keeps_devices_together(n_row):
                continue
            counts.append(min(len(p | n) for p in row_break_sets(p_row)
                              for n in row_break_sets(n_row)))
    found = least(counts)
    bounds = [euler_bound(p_fingers), euler_bound(n_fingers)]
    if min(bounds) < 0:
        raise BreaksError(f"an Euler bound of {min(bounds)}, below zero")
    bound = max(bounds)
    if found < bound:
        raise BreaksError(f"enumeration found {found} breaks, below the Euler bound {bound}")
    return found, bound


def sticks_breaks(text, where="sticks"):
    # Break places of a stick diagram as written: a '|' slot or a '.' gap restarts a row
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if len(rows) != 2 or [row[0] for row in rows] != ["P", "N"]:
        raise BreaksError(f"{where}: expected a P row and an N row")
    places = set()
    for words in rows:
        column, started, open_chain = 0, False, False
        tokens = words[1:]
        index, expect_slot = 0, True
        while index < len(tokens):
            if expect_slot:
                broken = index + 1 < len(tokens) and tokens[index + 1] == "|"
                index += 3 if broken else 1
            else:
                gate = tokens[index]
                if gate != ".":
                    if started and (not open_chain or broken):
                        places.add(column)
                    started, open_chain = True, True
                else:
                    open_chain = False
                column += 1
                index += 1
            expect_slot = not expect_slot
    return len(places)


def logic_cells(cells_dir, names=None):
    for name in cell_names(cells_dir, names):
        path = Path(cells_dir) / f"{name}.py"
        spec = importlib.util.spec_from_file_location(f"breaks_{name}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        if getattr(module, "LAYOUT", None) == "logic":
            yield name, getattr(module, name)


def study(cells_dir, sticks_dir, template=EP12, names=None):
    # Each logic cell: epstick's breaks, the least, and the Euler bound
    rows = []
    for name, module in logic_cells(cells_dir, names):
        stick_path = Path(sticks_dir) / f"{name}.stk"
        if not stick_path.is_file():
            raise BreaksError(f"{stick_path}: no stick diagram; build the cell first")
        used = sticks_breaks(stick_path.read_text(), str(stick_path))
        fingers = fold.fold_all(devices.read_devices(module, template), template)
        minimum, bound = least_breaks(fingers)
        rows.append({"cell": name, "epstick": used, "least": minimum, "bound": bound})
    if not rows and names is None:
        raise BreaksError(f"{cells_dir}: no logic cell")
    return rows


def misses(rows):
    return [row["cell"] for row in rows if row["epstick"] > row["least"]]


def share(rows):
    if not rows:
        raise BreaksError("no logic cell to share among")
    return (len(rows) - len(misses(rows))) / len(rows)


def report(rows, built_from):
    lines = ["# Diffusion breaks", "",
             f"Generated by `python -m epstick.breaks` from `{built_from}`; do not edit.", "",
             "| Cell | epstick | Least (enumeration) | Euler bound | Status |",
             "|---|---|---|---|---|"]
    for row in rows:
        status = "miss" if row["epstick"] > row["least"] else "at the least"
        lines.append(f"| {row['cell']} | {row['epstick']} | {row['least']} | {row['bound']} | "
                     f"{status} |")
    if rows:
        lines += ["", f"{len(rows) - len(misses(rows))} of {len(rows)} logic cells built are at "
                  f"the least ({share(rows):.0%}); the specification asks for at least "
                  f"{SHARE_GOAL:.0%}.", ""]
    else:
        lines += ["", "None of the named cells is a logic cell.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.breaks")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cell sources")
    parser.add_argument("--sticks", default=str(ROOT / "build" / "sticks"))
    parser.add_argument("--report", default=str(ROOT / "build" / "reports" / "breaks.md"))
    parser.add_argument("names", nargs="*", metavar="cell",
                        help="cells to check (default: every logic cell)")
    args = parser.parse_args(argv)
    try:
        rows = study(args.cells, args.sticks, names=args.names or None)
    except (BreaksError, BuildError, devices.DeviceError, fold.FoldError) as error:
        print(f"breaks: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['cell']}: epstick {row['epstick']}, least {row['least']}, "
              f"Euler bound {row['bound']}")
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(rows, "build/sticks"))
    if rows:
        print(f"misses: {', '.join(misses(rows)) or 'none'}; share {share(rows):.0%}")
    else:
        print(f"no logic cell among {' '.join(args.names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
