# Liberty against Liberty

import argparse
import math
import re
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

from epstick.liberty import LibertyError

# An entry fails past 1% and past its floor: 1 ps for a time, and 0.03 fJ for
# an energy. Near-zero energies (the fall of an AOI with its output held, for
# one) move by up to 0.01 fJ when the fine deck itself is run at half its
# step, so no share of them alone can be held.
SHARE = 0.01
TIME_FLOOR = 0.001           # ns
ENERGY_FLOOR = 3e-5          # pJ

TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint"}
ENERGY_TABLES = {"rise_power", "fall_power"}
FLOORS = {"time": TIME_FLOOR, "energy": ENERGY_FLOOR, "other": 0.0}
TIME_ATTRIBUTES = {"max_transition", "default_max_transition"}
KEYS = ("related_pin", "timing_type", "timing_sense", "when")

STATEMENT = re.compile(r"""
    (?P<close>\})
  | (?P<name>\w+)\s*(?:
        :\s*(?P<value>"[^"]*"|[^;"\s]+)\s*;
      | \((?P<args>[^()]*)\)\s*(?P<opening>[{;])
    )""", re.X)
SPACE = re.compile(r"\s*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


@dataclass
class Group:
    kind: str
    args: str
    simple: list = field(default_factory=list)
    complex: list = field(default_factory=list)
    children: list = field(default_factory=list)


@dataclass(frozen=True)
class Item:
    value: str
    group: str
    kind: str = "text"


@dataclass(frozen=True)
class Entry:
    place: str
    old: object
    new: object
    kind: str
    fails: bool
    difference: float = None
    share: float = None


Summary = namedtuple("Summary", "failures share share_place picoseconds time_place "
                     "femtojoules energy_place")


def parse(text, where):
    # Blank out comments but keep their lines, so error lines match the file
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    stack = [Group("", "")]
    position = SPACE.match(text).end()
    while position < len(text):
        match = STATEMENT.match(text, position)
        if not match or (match["close"] and len(stack) == 1):
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{where} line {line}: cannot read "
                               f"{text[position:].splitlines()[0][:60]!r}")
        if match["close"]:
            stack.pop()
        elif match["value"] is not None:
            stack[-1].simple.append((match["name"], match["value"]))
        elif match["opening"] == "{":
            stack[-1].children.append(Group(match["name"], match["args"]))
            stack.append(stack[-1].children[-1])
        else:
            stack[-1].complex.append((match["name"], match["args"]))
        position = SPACE.match(text, match.end()).end()

    if len(stack) > 1:
        raise LibertyError(f"{where}: a {stack[-1].kind} group is never closed")
    top = stack[0]
    if [group.kind for group in top.children] != ["library"] or top.simple or top.complex:
        raise LibertyError(f"{where}: the file must hold one library group and nothing else")
    return top.children[0]


def names(args):
    return [part.strip().strip('"') for part in args.split(",") if part.strip()]


def quoted_lists(args, place, where):
    if re.sub(r'"[^"]*"', "", args).strip(" \t\n,\\"):
        raise LibertyError(f"{where}: {place} holds text outside its quoted lists")
    return [tuple(part.strip() for part in row.split(","))
            for row in re.findall(r'"([^"]*)"', args)]


def is_table(group):
    return any(name == "values" for name, _ in group.complex)


def label(group):
    if group.kind in ("cell", "pin"):
        return ",".join(names(group.args))
    if is_table(group):
        return group.kind
    if names(group.args):
        return f"{group.kind}({','.join(names(group.args))})"

    # Name an unnamed group by its keys, leaving out the default timing_type
    keys = {name: value.strip('"') for name, value in group.simple if name in KEYS}
    if keys.get("timing_type") == "combinational":
        del keys["timing_type"]
    return f"{group.kind}({','.join(keys[name] for name in KEYS if name in keys)})"


def table_rows(group, place, where):
    lists = [args for name, args in group.complex if name == "values"]
    if len(lists) != 1:
        raise LibertyError(f"{where}: {place} holds {len(lists)} values lists")
    rows = quoted_lists(lists[0], place, where)
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise LibertyError(f"{where}: {place} is not rectangular")

    # Hold the values to the table's own indices
    sizes = {name: len(sum(quoted_lists(args, place, where), ()))
             for name, args in group.complex if name.startswith("index_")}
    sizes = [sizes[name] for name in ("index_1", "index_2") if name in sizes]
    expected = [1] * (len(sizes) == 1) + sizes
    if sizes and expected != [len(rows), len(rows[0])]:
        raise LibertyError(f"{where}: {place} has {len(rows)}x{len(rows[0])} values "
                           f"for indices of {'x'.join(map(str, expected))}")
    return rows


def add(found, place, item, where):
    if place in found:
        raise LibertyError(f"{where}: {place} appears twice")
    found[place] = item


def within(place, name):
    return f"{place}/{name}" if place else name


def walk(group, place, found, where):
    keyed = not names(group.args)
    for name, value in group.simple:
        if keyed and name in KEYS:
            continue
        if value.startswith('"'):
            add(found, within(place, name), Item(value.strip('"'), place), where)
        else:
            kind = "time" if name in TIME_ATTRIBUTES else "other"
            add(found, within(place, name), Item(value, place, kind), where)

    # Read index points here, so a garbled one makes the file unreadable
    for name, args in group.complex:
        if name.startswith("index_"):
            points = [number(point) for point in sum(quoted_lists(args, place, where), ())]
            if None in points:
                raise LibertyError(f"{where}: {within(place, name)} holds a garbled number")
            add(found, within(place, name), Item(", ".join(map(repr, points)), place), where)
        elif name != "values":
            listed = ",".join(names(args))
            add(found, within(place, f"{name}({listed})"), Item(listed, place), where)

    # Enter every table value on its own, at [column] in a one-row table
    for child in group.children:
        child_place = within(place, label(child))
        if is_table(child):
            rows = table_rows(child, child_place, where)
            kind = ("time" if child.kind in TIME_TABLES
                    else "energy" if child.kind in ENERGY_TABLES else "other")
            add(found, child_place, Item(f"{len(rows)}x{len(rows[0])} table", place), where)
            add(found, within(child_place, "template"),
                Item(",".join(names(child.args)), child_place), where)
            for row, values in enumerate(rows):
                for column, value in enumerate(values):
                    point = f"[{column}]" if len(rows) == 1 else f"[{row},{column}]"
                    add(found, child_place + point, Item(value, child_place, kind), where)
        else:
            add(found, child_place, Item(f"{child.kind} group", place), where)
        walk(child, child_place, found, where)


def items(text, where):
    library = parse(text, where)
    found = {"library": Item(",".join(names(library.args)), "")}
    walk(library, "", found, where)
    return found


def number(text):
    value = float(text) if NUMBER.fullmatch(text) else math.nan
    return value if math.isfinite(value) else None


def number_entry(place, old, new, kind):
    before, after = number(old), number(new)
    if before is None or after is None:
        return Entry(place, old if before is None else before, new if after is None else after,
                     kind, True)
    difference = after - before
    share = abs(difference / before) if before else (math.inf if after else 0.0)
    fails = abs(difference) > max(SHARE * abs(before), FLOORS[kind])
    return Entry(place, before, after, kind, fails, difference, share)


def compare(new_text, old_text):
    new, old = items(new_text, "new"), items(old_text, "old")
    entries = []
    for place in dict.fromkeys([*old, *new]):
        before, after = old.get(place), new.get(place)

        # Report a missing or extra part once, at the outermost group that differs
        if before is None or after is None:
            item = before or after
            if item.group and old.get(item.group) != new.get(item.group):
                continue
            entries.append(Entry(place, before and before.value, after and after.value,
                                 "other" if item.kind == "text" else item.kind, True))
        elif "text" in (before.kind, after.kind):
            entries.append(Entry(place, before.value, after.value, "other",
                                 before != after))
        else:
            entries.append(number_entry(place, before.value, after.value, before.kind))
    return entries


def summarize(entries):
    changed = [entry for entry in entries if entry.difference]
    times = [entry for entry in changed if entry.kind == "time"]
    energies = [entry for entry in changed if entry.kind == "energy"]
    widest = max(changed, key=lambda entry: entry.share, default=None)
    longest = max(times, key=lambda entry: abs(entry.difference), default=None)
    largest = max(energies, key=lambda entry: abs(entry.difference), default=None)
    return Summary([entry for entry in entries if entry.fails],
                   widest.share if widest else 0.0, widest.place if widest else "",
                   abs(longest.difference) * 1000 if longest else 0.0,
                   longest.place if longest else "",
                   abs(largest.difference) * 1000 if largest else 0.0,
                   largest.place if largest else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.libcompare")
    parser.add_argument("files", nargs="+", metavar="NEW OLD")
    args = parser.parse_args(argv)
    if len(args.files) % 2:
        parser.error("give the files in pairs, the new Liberty first")

    failed = False
    for new_path, old_path in zip(args.files[::2], args.files[1::2]):
        print(f"{new_path} against {old_path}")
        try:
            entries = compare(Path(new_path).read_text(), Path(old_path).read_text())
        except (LibertyError, OSError) as error:
            print(f"  fail: unreadable, {error}")
            failed = True
            continue

        # Report the pair
        summary = summarize(entries)
        print(f"  entries compared = {len(entries)}")
        print(f"  failures = {len(summary.failures)}")
        for entry in summary.failures:
            old, new = ("absent" if value is None else repr(value)
                        for value in (entry.old, entry.new))
            print(f"  fail: {entry.place} ({entry.kind}) old {old}, new {new}")
        print(f"  largest relative difference = {summary.share:.3%} "
              f"at {summary.share_place or '-'}")
        print(f"  largest time difference = {summary.picoseconds:.3f} ps "
              f"at {summary.time_place or '-'}")
        print(f"  largest energy difference = {summary.femtojoules:.4f} fJ "
              f"at {summary.energy_place or '-'}")
        failed = failed or bool(summary.failures)

    print("fail" if failed else "pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
