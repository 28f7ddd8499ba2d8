# Least diffusion breaks, apart from epstick.order

import argparse
import dataclasses
import importlib.util
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from epstick import devices, fold
from epstick.template import EP12

ROOT = Path(__file__).resolve().parent.parent
SHARE_GOAL = 0.90

# Enumeration takes cells of up to six fingers, the largest it took before the
# flip-flops (a21oi_1, buf_2, star, bridge), in at most 2,268 orders. Seven
# fingers need up to 18,576 orders, and the eight of a22oi need 184,896 (29 s).
ENUMERATION_FINGERS = 6

# The own search stops after this many expanded states. The flip-flop with the
# six fingers of ep12_bridge added (38 fingers, least one above the Euler bound)
# was searched out in 99,101 states and 35 s, so the count leaves twice that,
# and an undecided cell costs about 70 s.
MOST_STATES = 200_000


class BreaksError(Exception):
    pass


@dataclass(frozen=True)
class Decision:
    least: object        # int, or None when undecided
    bound: int
    decided: str
    states: int
    reason: str = ""


# Euler bound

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


def cell_bound(fingers):
    bounds = [euler_bound([finger for finger in fingers if finger.kind == kind])
              for kind in ("p", "n")]
    if min(bounds) < 0:
        raise BreaksError(f"an Euler bound of {min(bounds)}, below zero")
    return max(bounds)


# Enumeration
#
# A column holds at most one p finger and one n finger, of any gates. A row
# breaks where it starts a new chain of fingers after an earlier one, and a
# place counts once whichever rows break there. The fingers of a folded device
# are parallel devices on the same nets, each free to stand anywhere in its row.

def free(fingers):
    # Each finger as a device of its own
    return [fold.Finger(dataclasses.replace(finger.device,
                                            name=f"{finger.device.name}.{finger.index}",
                                            width=finger.width), 0, finger.width)
            for finger in fingers]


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


def enumerate_least(fingers, most_fingers=ENUMERATION_FINGERS):
    # Least breaks over every order, and the count of orders tried
    if len(fingers) > most_fingers:
        raise BreaksError(f"{len(fingers)} fingers, past the {most_fingers} that enumeration takes")
    fingers = free(fingers)
    p_fingers = [finger for finger in fingers if finger.kind == "p"]
    n_fingers = [finger for finger in fingers if finger.kind == "n"]
    counts, orders = [], 0
    for columns in columnings(p_fingers, n_fingers):
        for order in itertools.permutations(range(len(columns))):
            orders += 1
            p_row = [columns[index][0] for index in order]
            n_row = [columns[index][1] for index in order]
            counts.append(min(len(p | n) for p in row_break_sets(p_row)
                              for n in row_break_sets(n_row)))
    return least(counts), orders


def least_breaks(fingers):
    found, _ = enumerate_least(fingers)
    bound = cell_bound(fingers)
    if found < bound:
        raise BreaksError(f"enumeration found {found} breaks, below the Euler bound {bound}")
    return found, bound


# Own search
#
# Each row is searched alone, finger by finger from the left. The row with
# fewer chains can always be lined up with the other by columns that hold one
# finger, so its break places fall on the other row's, and the cell's least is
# the larger of the two rows' leasts. Every finger is a device of its own here.
# A row's state is the mask of its devices placed whole, the device it is part
# way through with its next finger, and the net at its right end. Devices alike
# in gate, nets and finger count are taken in one order only.

@dataclass(frozen=True)
class RowDevice:
    gate: str
    source: str
    drain: str
    count: int

    def ends(self):
        if self.source == self.drain:
            return [(self.source, self.drain)]
        return [(self.source, self.drain), (self.drain, self.source)]


class Row:
    def __init__(self, fingers):
        indices = {}
        for finger in fingers:
            indices.setdefault(finger.device, []).append(finger.index)
        for device, found in indices.items():
            if sorted(found) != list(range(len(found))):
                raise BreaksError(f"{device.name}: fingers {sorted(found)} are not 0 to "
                                  f"{len(found) - 1}")
        ordered = sorted(indices, key=lambda device: device.name)
        self.devices = [RowDevice(device.gate, device.source, device.drain, len(indices[device]))
                        for device in ordered]
        self.full = (1 << len(self.devices)) - 1
        self.earlier = []
        for index in range(len(self.devices)):
            alike = [other for other in range(index) if self.alike(other, index)]
            self.earlier.append(alike[-1] if alike else None)
        self.bounds = {}

    def alike(self, first, second):
        one, two = self.devices[first], self.devices[second]
        return (one.gate, {one.source, one.drain}, one.count) == (
            two.gate, {two.source, two.drain}, two.count)

    def moves(self, state):
        # Each next state with whether its finger breaks the row
        done, current, end = state
        if current is not None:
            starts = [current]
        else:
            starts = [(index, 0) for index in range(len(self.devices))
                      if not done >> index & 1 and (self.earlier[index] is None
                                                    or done >> self.earlier[index] & 1)]
        results = []
        for index, finger in starts:
            device = self.devices[index]
            for left, right in device.ends():
                if finger + 1 == device.count:
                    following = (done | 1 << index, None, right)
                else:
                    following = (done, (index, finger + 1), right)
                results.append((following, end is not None and end != left))
        return results

    def bound(self, state):
        if state not in self.bounds:
            self.bounds[state] = self.euler_rest(state)
        return self.bounds[state]

    def euler_rest(self, state):
        # Trails over the fingers still to place, less the one that can go on from the end
        done, current, end = state
        edges = []
        for index, device in enumerate(self.devices):
            if done >> index & 1:
                continue
            count = device.count - (current[1] if current and current[0] == index else 0)
            edges += [(device.source, device.drain)] * count
        if not edges:
            return 0
        if end is not None:
            edges.append((end, None))
        return trail_count(edges) - 1


def trail_count(edges):
    # Fewest trails that cover a multigraph given as a list of edges
    parent, degree = {}, {}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for one, two in edges:
        for net in (one, two):
            parent.setdefault(net, net)
            degree[net] = degree.get(net, 0) + 1
        parent[root(one)] = root(two)
    odd = {}
    for net in parent:
        odd[root(net)] = odd.get(root(net), 0) + degree[net] % 2
    return sum(max(1, count // 2) for count in odd.values())


@dataclass(frozen=True)
class Searched:
    least: object        # the least, or the best found when not finished, or None
    states: int
    finished: bool


def search_row(row, most_states, ceiling=None):
    # Branch-and-bound for one row's least breaks, of at most the ceiling
    start = (0, None, None)
    floor = row.bound(start)
    best = [float("inf") if ceiling is None else ceiling + 1]
    seen, expanded, stopped = {}, [0], [False]

    def visit(state, cost):
        if state[0] == row.full:
            best[0] = min(best[0], cost)
            return
        if seen.get(state, float("inf")) <= cost:
            return
        seen[state] = cost
        if expanded[0] >= most_states:
            stopped[0] = True
            return
        expanded[0] += 1

        # Children with no break and the lowest bound first
        children = []
        for child, broke in row.moves(state):
            child_cost = cost + broke
            if child_cost + row.bound(child) < best[0]:
                children.append((child_cost, row.bound(child), len(children), child))
        children.sort(key=lambda item: item[:3])

        for child_cost, _, _, child in children:
            if child_cost + row.bound(child) >= best[0]:
                continue
            visit(child, child_cost)
            if stopped[0] or best[0] == floor:
                return

    visit(start, 0)
    found = best[0] if best[0] != float("inf") and (ceiling is None or best[0] <= ceiling) \
        else None
    return Searched(found, expanded[0], best[0] == floor or not stopped[0])


def search(fingers, most_states=MOST_STATES, known=None):
    # The cell's least from both rows, within one count of states. Known is the
    # break count of an order known to exist, such as the built sticks.
    results, states = [], 0
    fingers = free(fingers)
    for kind in ("p", "n"):
        row = Row([finger for finger in fingers if finger.kind == kind])
        results.append(search_row(row, most_states - states, known))
        states += results[-1].states

    # A row proved to need the known count decides the cell, whatever the other row does
    if known is not None and any(one.finished and one.least == known for one in results):
        return Searched(known, states, True)
    if not all(one.finished for one in results):
        found = [one.least for one in results if one.least is not None]
        return Searched(max(found) if len(found) == 2 else None, states, False)
    if any(one.least is None for one in results):
        return Searched(None, states, True)
    return Searched(max(one.least for one in results), states, True)


# Deciding one cell

def counted(count, noun):
    return f"{count:,} {noun}" if count == 1 else f"{count:,} {noun}s"


def decide(fingers, built, most_fingers=ENUMERATION_FINGERS, most_states=MOST_STATES):
    # The least by enumeration, by the Euler bound where epstick reaches it, or by own search
    bound = cell_bound(fingers)
    if built < bound:
        raise BreaksError(f"the sticks have {built} breaks, below the Euler bound {bound}")

    if len(fingers) <= most_fingers:
        found, orders = enumerate_least(fingers, most_fingers)
        if found < bound:
            raise BreaksError(f"enumeration found {found} breaks, below the Euler bound {bound}")
        if built < found:
            raise BreaksError(f"the sticks have {built} breaks, below the {found} of enumeration")
        return Decision(found, bound, "enumeration", orders)

    if built == bound:
        return Decision(bound, bound, "Euler bound", 0)

    searched = search(fingers, most_states, known=built)
    if searched.finished:
        if searched.least is None:
            raise BreaksError(f"no order has as few as the {built} breaks of the sticks")
        return Decision(searched.least, bound, "own search", searched.states)
    epstick = counted(built, "break")
    if searched.least is None:
        found = f"it found no order of {epstick} or fewer"
    elif searched.least < built:
        found = f"it found an order of {counted(searched.least, 'break')}, fewer than epstick's"
    else:
        found = f"it found no order of fewer than {epstick}"
    reason = (f"the own search stopped at its count of {counted(most_states, 'state')} with "
              f"epstick at {epstick}, above the Euler bound of {bound}, and {found}")
    return Decision(None, bound, "undecided", searched.states, reason)


# Stick diagrams

def parse_row(tokens, where):
    # Alternating slot and gate, ending on a slot; a slot is a net, '.', or 'a | b'
    slots, gates, index = [], [], 0
    while True:
        if index >= len(tokens):
            raise BreaksError(f"{where}: a row must hold slot, gate, slot, ... and end on a slot")
        if index + 1 < len(tokens) and tokens[index + 1] == "|":
            pair = tokens[index:index + 3:2]
            if len(pair) < 2 or {"|", "."} & set(pair) or pair[0] == pair[1]:
                raise BreaksError(f"{where}: '|' must stand between two different nets")
            slots.append(("break", pair[0], pair[1]))
            index += 3
        elif tokens[index] == "|":
            raise BreaksError(f"{where}: '|' must stand between two different nets")
        else:
            word = tokens[index]
            slots.append(None if word == "." else ("net", word, word))
            index += 1
        if index == len(tokens):
            break
        if tokens[index] == "|":
            raise BreaksError(f"{where}: '|' must stand between two different nets")
        gates.append(None if tokens[index] == "." else tokens[index])
        index += 1
    if not gates:
        raise BreaksError(f"{where}: a row holds no gate column")
    return slots, gates


def row_columns(slots, gates, where):
    # Each column as (gate, left net, right net, breaks at its left), or None
    for index, slot in enumerate(slots):
        left = gates[index - 1] if index > 0 else None
        right = gates[index] if index < len(gates) else None
        if slot is None and (left or right):
            raise BreaksError(f"{where}: slot {index} beside a finger has no diffusion")
        if slot is not None and not (left or right):
            raise BreaksError(f"{where}: slot {index} holds {slot[1]} but no finger")
        if slot is not None and slot[0] == "break" and not (left and right):
            raise BreaksError(f"{where}: the break in slot {index} needs a finger on each side")
    columns = []
    for index, gate in enumerate(gates):
        if gate is None:
            columns.append(None)
            continue
        columns.append((gate, slots[index][2], slots[index + 1][1], slots[index][0] == "break"))
    return columns


def read_sticks(text, where="sticks"):
    # The header's cell and each row's columns
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("*"):
        raise BreaksError(f"{where}: the first line must be the '*' header")
    body = [line.split() for line in lines[1:]]
    if [words[0] for words in body] != ["P", "N"]:
        raise BreaksError(f"{where}: expected a P row and an N row")
    header = lines[0][1:].split()
    rows = {}
    for number, words in enumerate(body, 2):
        rows[words[0]] = row_columns(*parse_row(words[1:], f"{where}:{number}"),
                                     f"{where}:{number}")
    if len(rows["P"]) != len(rows["N"]):
        raise BreaksError(f"{where}: the rows have {len(rows['P'])} and {len(rows['N'])} "
                          f"gate columns")
    for index, pair in enumerate(zip(rows["P"], rows["N"])):
        if pair == (None, None):
            raise BreaksError(f"{where}: column {index} holds no finger")
    return (header[0] if header else ""), rows


def break_places(columns):
    places, started, previous = set(), False, None
    for index, column in enumerate(columns):
        if column is not None:
            if started and (previous is None or column[3]):
                places.add(index)
            started = True
        previous = column
    return places


def sticks_breaks(text, where="sticks"):
    # Break places of a stick diagram as written: a '|' slot or a '.' gap restarts a row
    _, rows = read_sticks(text, where)
    return len(break_places(rows["P"]) | break_places(rows["N"]))


def fits(sizes, runs):
    # Whether the devices' finger counts split the runs exactly, each device in one run
    if not sizes:
        return not any(runs)
    first, rest = sizes[0], sizes[1:]
    tried = set()
    for index, room in enumerate(runs):
        if room >= first and room not in tried:
            tried.add(room)
            if fits(rest, runs[:index] + [room - first] + runs[index + 1:]):
                return True
    return False


def check_fingers(rows, fingers, where):
    # The sticks must hold the cell's own fingers
    fingers = free(fingers)
    for row, kind in (("P", "p"), ("N", "n")):
        sizes = {}
        for finger in fingers:
            if finger.kind == kind and finger.index == 0:
                device = finger.device
                key = (device.gate, frozenset((device.source, device.drain)))
                count = sum(1 for other in fingers if other.device == device)
                sizes.setdefault(key, []).append(count)
        runs, last = {}, None
        for index, column in enumerate(rows[row]):
            key = None if column is None else (column[0], frozenset(column[1:3]))
            if key is not None and key not in sizes:
                raise BreaksError(f"{where}: {row} column {index}, gate {column[0]} between "
                                  f"{column[1]} and {column[2]}, is no finger of the cell")
            if key is not None:
                if key == last:
                    runs[key][-1] += 1
                else:
                    runs.setdefault(key, []).append(1)
            last = key
        for key, counts in sizes.items():
            if not fits(sorted(counts, reverse=True), runs.get(key, [])):
                found = runs.get(key, [])
                raise BreaksError(f"{where}: the {row} row holds gate {key[0]} on "
                                  f"{' and '.join(sorted(key[1]))} in runs of {found}, which "
                                  f"do not split into devices of {counts} fingers")


# Cells and report

def cell_names(cells_dir, names=None):
    # Every cell in the folder, or the named ones in the order given
    known = sorted(path.stem for path in Path(cells_dir).glob("ep12_*.py"))
    if names is None:
        if not known:
            raise BreaksError(f"no cell sources in {cells_dir}")
        return known
    names = list(dict.fromkeys(names))
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BreaksError(f"no source for {', '.join(unknown)} in {cells_dir}")
    if not names:
        raise BreaksError("no cell is named")
    return names


def logic_cells(cells_dir, names=None):
    for name in cell_names(cells_dir, names):
        path = Path(cells_dir) / f"{name}.py"
        spec = importlib.util.spec_from_file_location(f"breaks_{name}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        if getattr(module, "LAYOUT", None) == "logic":
            yield name, getattr(module, name)


def study(cells_dir, sticks_dir, template=EP12, names=None,
          most_fingers=None, most_states=None):
    # Each logic cell: epstick's breaks, the least and how it was decided
    most_fingers = ENUMERATION_FINGERS if most_fingers is None else most_fingers
    most_states = MOST_STATES if most_states is None else most_states
    rows = []
    for name, module in logic_cells(cells_dir, names):
        stick_path = Path(sticks_dir) / f"{name}.stk"
        if not stick_path.is_file():
            raise BreaksError(f"{stick_path}: no stick diagram; build the cell first")
        try:
            text = stick_path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BreaksError(f"{stick_path}: {error}") from error
        cell, columns = read_sticks(text, str(stick_path))
        if cell != name:
            raise BreaksError(f"{stick_path}: the header names {cell or 'no cell'}, not {name}")
        fingers = fold.fold_all(devices.read_devices(module, template), template)
        check_fingers(columns, fingers, str(stick_path))
        used = len(break_places(columns["P"]) | break_places(columns["N"]))
        decision = decide(fingers, used, most_fingers, most_states)
        rows.append({"cell": name, "epstick": used, "least": decision.least,
                     "bound": decision.bound, "decided": decision.decided,
                     "states": decision.states, "reason": decision.reason})
    if not rows and names is None:
        raise BreaksError(f"{cells_dir}: no logic cell")
    return rows


def status(row):
    if row["decided"] == "undecided" or row["least"] is None:
        return "undecided"
    return "miss" if row["epstick"] > row["least"] else "at the least"


def misses(rows):
    return [row["cell"] for row in rows if status(row) == "miss"]


def undecided(rows):
    return [row["cell"] for row in rows if status(row) == "undecided"]


def share(rows):
    # An undecided cell counts as not at the least
    if not rows:
        raise BreaksError("no logic cell to share among")
    return sum(1 for row in rows if status(row) == "at the least") / len(rows)


def report(rows, built_from):
    lines = ["# Diffusion breaks", "",
             f"Generated by `python -m epstick.breaks` from `{built_from}`; do not edit.", "",
             "| Cell | epstick | Least | Euler bound | Decided by | States | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        least_text = "unknown" if row["least"] is None else row["least"]
        lines.append(f"| {row['cell']} | {row['epstick']} | {least_text} | {row['bound']} | "
                     f"{row['decided']} | {row['states']} | {status(row)} |")
    if not rows:
        lines += ["", "None of the named cells is a logic cell.", ""]
        return "\n".join(lines)

    at_least = sum(1 for row in rows if status(row) == "at the least")
    lines += ["", "States are the orders tried by enumeration, or the states expanded by the "
              "check's own search.", "",
              f"{at_least} of {len(rows)} logic cells built are at the least "
              f"({share(rows):.0%}); the specification asks for at least {SHARE_GOAL:.0%}."]
    left_open = [row for row in rows if status(row) == "undecided"]
    if left_open:
        lines += ["", "## Undecided", "",
                  "Neither the Euler bound nor the own search decided the least of these "
                  "cells, so they are counted as not at the least. Each must have a row "
                  "`epstick:breaks:CELL` in `signoff/pending` with the reason 'undecided'.", ""]
        lines += [f"- {row['cell']}: {row['reason']}." for row in left_open]
    lines.append("")
    return "\n".join(lines)


def describe(row):
    if row["decided"] == "undecided":
        return (f"{row['cell']}: epstick {row['epstick']}, undecided after {row['states']} "
                f"states, Euler bound {row['bound']}: {row['reason']}")
    return (f"{row['cell']}: epstick {row['epstick']}, least {row['least']} by "
            f"{row['decided']}, {row['states']} states, Euler bound {row['bound']}")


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
    except (BreaksError, devices.DeviceError, fold.FoldError) as error:
        print(f"breaks: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(describe(row))
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(rows, "build/sticks"))
    if rows:
        print(f"misses: {', '.join(misses(rows)) or 'none'}; "
              f"undecided: {', '.join(undecided(rows)) or 'none'}; share {share(rows):.0%}")
    else:
        print(f"no logic cell among {' '.join(args.names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
