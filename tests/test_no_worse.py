# Logic cells and larger cases against their width, breaks and layers before the change

import tomllib
from pathlib import Path

import pytest

from epstick import breaks
from epstick.template import EP12
from test_larger import CASES
from test_layers import met1_faults

ROOT = Path(__file__).resolve().parent.parent
BEFORE = Path(__file__).parent / "cases" / "layout_before.toml"
STRAY = "met1 other than the rails"


def logic_cells():
    return sorted(path.stem for path in (ROOT / "cells").glob("ep12_*.py")
                  if 'LAYOUT = "logic"' in path.read_text())


def before():
    with BEFORE.open("rb") as handle:
        return tomllib.load(handle)


def figures(out, name):
    # Sites from the LEF, breaks from the sticks, and whether met1 leaves the rails
    lef, stick = out / "lef" / f"{name}.lef", out / "sticks" / f"{name}.stk"
    for path in (lef, stick):
        if not path.is_file():
            raise AssertionError(f"{name}: no {path}")
    sizes = [line.split() for line in lef.read_text().splitlines()
             if line.strip().startswith("SIZE")]
    if len(sizes) != 1 or len(sizes[0]) < 4:
        raise AssertionError(f"{name}: {lef} has no single SIZE line")
    sites = round(float(sizes[0][1]) / EP12.site_width)
    count = breaks.sticks_breaks(stick.read_text(), str(stick))
    faults = met1_faults(out / "gds" / f"{name}.gds", name)
    other = [fault for fault in faults if STRAY not in fault]
    if other:
        raise AssertionError("; ".join(other))
    return sites, count, len(faults) > len(other)


def worse(name, was, now):
    # Each way the new figures are worse than the old
    sites, count, met1 = now
    found = []
    if sites > was["sites"]:
        found.append(f"{name}: {sites} sites, wider than {was['sites']}")
    if count > was["breaks"]:
        found.append(f"{name}: {count} breaks, more than {was['breaks']}")
    if met1 and not was["met1"]:
        found.append(f"{name}: met1 inside the cell, where li1 alone did")
    return found


def judge(out, names):
    table, faults = before(), []
    for name in names:
        now = figures(out, name)
        print(f"{name}: {now[0]} sites, {now[1]} breaks, {'li1 and met1' if now[2] else 'li1'}"
              f" (before {table[name]['sites']}, {table[name]['breaks']}, "
              f"{'li1 and met1' if table[name]['met1'] else 'li1'})")
        faults += worse(name, table[name], now)
    return faults


def test_table_holds_every_logic_cell_and_case():
    assert sorted(before()) == sorted(logic_cells() + [path.stem for path in CASES])


def test_library_is_no_worse(built):
    faults = judge(built, logic_cells())
    assert not faults, "\n".join(faults)


def test_larger_cases_are_no_worse(built_cases):
    out, errors = built_cases
    built = [name for name, error in errors.items() if error is None]
    faults = judge(out, built)
    assert not faults, "\n".join(faults)


WAS = {"sites": 5, "breaks": 1, "met1": False}


@pytest.mark.parametrize("now, count", [
    ((5, 1, False), 0),
    ((4, 0, False), 0),
    ((6, 1, False), 1),
    ((5, 2, False), 1),
    ((5, 1, True), 1),
    ((6, 2, True), 3),
])
def test_each_worse_figure_is_found(now, count):
    assert len(worse("ep12_test", WAS, now)) == count


def test_met1_where_met1_was_is_no_worse():
    assert not worse("ep12_test", dict(WAS, met1=True), (5, 1, True))


def test_missing_or_garbled_views_fail(built, tmp_path):
    with pytest.raises(AssertionError, match="no .*ep12_inv_1.lef"):
        figures(tmp_path, "ep12_inv_1")
    for folder in ("lef", "sticks", "gds"):
        (tmp_path / folder).mkdir()
    (tmp_path / "lef" / "ep12_inv_1.lef").write_text("MACRO ep12_inv_1\nEND ep12_inv_1\n")
    (tmp_path / "sticks" / "ep12_inv_1.stk").write_text(
        (built / "sticks" / "ep12_inv_1.stk").read_text())
    with pytest.raises(AssertionError, match="no single SIZE line"):
        figures(tmp_path, "ep12_inv_1")
