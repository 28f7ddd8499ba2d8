# Break counts: epstick.order against the independent enumeration

import importlib.util
from pathlib import Path

import pytest

from epstick import breaks, devices, fold, order, sticks

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "breaks"


def fingers_of(path):
    spec = importlib.util.spec_from_file_location(f"breaks_case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return fold.fold_all(devices.read_devices(getattr(module, path.stem)))


CELLS = sorted(CASES.glob("ep12_*.py")) + sorted(
    path for path in (ROOT / "cells").glob("ep12_*.py")
    if "LAYOUT = \"logic\"" in path.read_text())


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_both_counters_agree(path):
    fingers = fingers_of(path)
    least, bound = breaks.least_breaks(fingers)
    searched = order.search(path.stem, fingers)
    print(f"{path.stem}: order {searched[0].breaks}, enumeration {least}, Euler bound {bound}")
    assert searched[0].breaks == least
    assert len(searched[0].sticks.breaks()) == least
    assert 0 <= bound <= least
    for kind in ("p", "n"):
        row = breaks.euler_bound([finger for finger in fingers if finger.kind == kind])
        assert 0 <= row <= bound, f"{kind} row bound {row}"


def test_no_common_euler_trail():
    fingers = fingers_of(CASES / "ep12_star.py")
    assert breaks.least_breaks(fingers) == (1, 1)
    best = order.search("ep12_star", fingers)[0]
    assert best.breaks == 1 and len(best.sticks.breaks()) == 1


def test_unequal_counts_in_both_orders():
    fingers = fingers_of(CASES / "ep12_star.py")
    found = order.search("ep12_star", fingers)
    worse = next(order.fallbacks("ep12_star", fingers, found))
    assert worse.breaks > found[0].breaks
    for pair in ([found[0], worse], [worse, found[0]]):
        best = order.rank("ep12_star", [candidate.columns for candidate in pair])[0]
        assert best.breaks == found[0].breaks
    assert breaks.least([worse.breaks, found[0].breaks]) == found[0].breaks
    assert breaks.least([found[0].breaks, worse.breaks]) == found[0].breaks


def test_euler_bound_by_hand():
    # Four odd vertices need two trails, so one break; a chain needs none
    star = fingers_of(CASES / "ep12_star.py")
    chain = fingers_of(CASES / "ep12_chain_swapped.py")
    for kind, star_bound, chain_bound in (("p", 1, 0), ("n", 1, 0)):
        star_row = [finger for finger in star if finger.kind == kind]
        chain_row = [finger for finger in chain if finger.kind == kind]
        print(f"{kind} row: star {breaks.euler_bound(star_row)}, "
              f"chain {breaks.euler_bound(chain_row)}")
        assert breaks.euler_bound(star_row) == star_bound
        assert breaks.euler_bound(chain_row) == chain_bound


def test_empty_row_has_no_bound():
    fingers = fingers_of(CASES / "ep12_pull_down_only.py")
    assert not [finger for finger in fingers if finger.kind == "p"]
    assert breaks.euler_bound([]) == 0
    assert breaks.euler_bound([finger for finger in fingers if finger.kind == "n"]) == 0
    print(f"ep12_pull_down_only: least and bound {breaks.least_breaks(fingers)}")
    assert breaks.least_breaks(fingers) == (0, 0)


def rows_with_miss(position):
    # Four logic cells, the one at position one break past its least
    rows = [{"cell": f"ep12_cell{index}", "epstick": 1, "least": 1, "bound": 0}
            for index in range(4)]
    rows[position]["epstick"] = 2
    return rows


@pytest.mark.parametrize("position", [0, 3])
def test_share_with_one_miss(position):
    rows = rows_with_miss(position)
    print(f"miss at row {position}: misses {breaks.misses(rows)}, share {breaks.share(rows)}")
    assert breaks.misses(rows) == [f"ep12_cell{position}"]
    assert breaks.share(rows) == 0.75
    text = breaks.report(rows, "build/sticks")
    assert f"| ep12_cell{position} | 2 | 1 | 0 | miss |" in text
    assert "3 of 4 logic cells built are at the least (75%)" in text


def test_at_the_least_is_no_miss():
    rows = rows_with_miss(1)
    rows[1]["epstick"] = 1
    assert breaks.misses(rows) == [] and breaks.share(rows) == 1.0


def test_share_of_no_rows_fails():
    with pytest.raises(breaks.BreaksError):
        breaks.share([])


def test_device_order_in_the_source_does_not_matter():
    fingers = fingers_of(CASES / "ep12_chain_swapped.py")
    assert order.search("ep12_chain_swapped", fingers)[0].breaks == 0
    assert order.search("ep12_chain_swapped", list(reversed(fingers)))[0].breaks == 0


def test_nothing_to_count_fails():
    with pytest.raises(breaks.BreaksError):
        breaks.least([])


@pytest.mark.parametrize("text, count", [
    ("* x\nP  a X b Y c\nN  d X e Y f\n", 0),
    ("* x\nP  a X b | c Y d\nN  e X f Y g\n", 1),
    ("* x\nP  a X b | c Y d\nN  e X f | g Y h\n", 1),
    ("* x\nP  a X b Y c Z d\nN  e X f . g Z h\n", 1),
    ("* x\nP  a X b | c Y d Z q\nN  e X f Y g | r Z h\n", 2),
])
def test_sticks_counts_agree(text, count):
    assert breaks.sticks_breaks(text) == count
    assert len(sticks.read(text).breaks()) == count


def test_garbled_sticks_fail():
    with pytest.raises(breaks.BreaksError):
        breaks.sticks_breaks("* x\nP  a X b\n")


def test_every_miss_has_a_pending_row(built):
    # Review finding 8: misses under epstick:breaks:CELL, the share under epstick:breaks:share
    rows = breaks.study(ROOT / "cells", built / "sticks")
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    keys = {line.split()[0] for line in pending if line.strip() and not line.startswith("#")}
    listed = {key.split(":")[2] for key in keys if key.startswith("epstick:breaks:")}
    missed = set(breaks.misses(rows))
    assert missed <= listed, f"misses without a row: {missed - listed}"
    at_least = {row["cell"] for row in rows} - missed
    assert not (listed & at_least), f"rows for cells at the least: {listed & at_least}"
    assert ("share" in listed) == (breaks.share(rows) < breaks.SHARE_GOAL)
