# Break counts: epstick.order against the independent check

import dataclasses
import importlib.util
import random
from pathlib import Path

import pytest

from epstick import breaks, devices, fold, order, sticks
from epstick.devices import Device

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "breaks"
HAND_STICKS = CASES / "sticks"
FIRST_RELEASE = ["ep12_a21oi_1", "ep12_buf_2", "ep12_inv_1", "ep12_nand2_1", "ep12_nor2_1",
                 "ep12_tie"]


def fingers_of(path):
    spec = importlib.util.spec_from_file_location(f"breaks_case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return fold.fold_all(devices.read_devices(getattr(module, path.stem)))


CELLS = sorted(CASES.glob("ep12_*.py")) + sorted(
    path for path in (ROOT / "cells").glob("ep12_*.py")
    if "LAYOUT = \"logic\"" in path.read_text())


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_both_counters_agree(path, request):
    # A library cell's sticks are read from the build, so its search is not run again
    fingers = fingers_of(path)
    if path.parent == ROOT / "cells":
        text = (request.getfixturevalue("built") / "sticks" / f"{path.stem}.stk").read_text()
        ours = len(sticks.read(text, path.stem).breaks())
    else:
        searched = order.search(path.stem, fingers)
        text = sticks.write(searched[0].sticks)
        ours = searched.breaks
        assert searched[0].breaks == len(searched[0].sticks.breaks())
    cell, columns = breaks.read_sticks(text, path.stem)
    breaks.check_fingers(columns, fingers, path.stem)
    used = breaks.sticks_breaks(text)
    decision = breaks.decide(fingers, used)
    print(f"{path.stem}: epstick {ours}, sticks {used}, least {decision.least} by "
          f"{decision.decided} in {decision.states} states, Euler bound {decision.bound}")
    assert cell == path.stem
    assert ours == used
    assert decision.decided != "undecided" and used == decision.least
    if len(fingers) <= breaks.ENUMERATION_FINGERS:
        assert decision.decided == "enumeration"
        least, bound = breaks.least_breaks(fingers)
        assert (least, bound) == (decision.least, decision.bound)
    assert 0 <= decision.bound <= decision.least
    for kind in ("p", "n"):
        row = breaks.euler_bound([finger for finger in fingers if finger.kind == kind])
        assert 0 <= row <= decision.bound, f"{kind} row bound {row}"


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


def rows_with_miss(position, decided="enumeration"):
    # Four logic cells, the one at position one break past its least, or undecided
    rows = [{"cell": f"ep12_cell{index}", "epstick": 1, "least": 1, "bound": 0,
             "decided": "enumeration", "states": 10, "reason": ""} for index in range(4)]
    rows[position]["epstick"] = 2
    if decided == "undecided":
        rows[position].update(least=None, decided="undecided", reason="stopped at 3 states")
    return rows


@pytest.mark.parametrize("position", [0, 3])
def test_share_with_one_miss(position):
    rows = rows_with_miss(position)
    print(f"miss at row {position}: misses {breaks.misses(rows)}, share {breaks.share(rows)}")
    assert breaks.misses(rows) == [f"ep12_cell{position}"]
    assert breaks.undecided(rows) == []
    assert breaks.share(rows) == 0.75
    text = breaks.report(rows, "build/sticks")
    assert f"| ep12_cell{position} | 2 | 1 | 0 | enumeration | 10 | miss |" in text
    assert "3 of 4 logic cells built are at the least (75%)" in text
    assert "## Undecided" not in text


@pytest.mark.parametrize("position", [0, 3])
def test_undecided_is_not_at_the_least(position):
    rows = rows_with_miss(position, "undecided")
    print(f"undecided at row {position}: share {breaks.share(rows)}")
    assert breaks.misses(rows) == []
    assert breaks.undecided(rows) == [f"ep12_cell{position}"]
    assert breaks.share(rows) == 0.75
    text = breaks.report(rows, "build/sticks")
    assert f"| ep12_cell{position} | 2 | unknown | 0 | undecided | 10 | undecided |" in text
    assert "3 of 4 logic cells built are at the least (75%)" in text
    assert f"- ep12_cell{position}: stopped at 3 states." in text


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


def test_sticks_of_one_row_fail():
    with pytest.raises(breaks.BreaksError):
        breaks.sticks_breaks("* x\nP  a X b\n")


def test_every_miss_has_a_pending_row(built):
    # Review finding 8: misses and undecided cells under epstick:breaks:CELL, the share under
    # epstick:breaks:share
    rows = breaks.study(ROOT / "cells", built / "sticks")
    for row in rows:
        print(breaks.describe(row))
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    keys = {line.split()[0] for line in pending if line.strip() and not line.startswith("#")}
    listed = {key.split(":")[2] for key in keys if key.startswith("epstick:breaks:")}
    missed = set(breaks.misses(rows)) | set(breaks.undecided(rows))
    assert missed <= listed, f"misses without a row: {missed - listed}"
    at_least = {row["cell"] for row in rows} - missed
    assert not (listed & at_least), f"rows for cells at the least: {listed & at_least}"
    assert ("share" in listed) == (breaks.share(rows) < breaks.SHARE_GOAL)


# Enumeration size

def test_enumeration_size_is_the_largest_cell_it_took():
    # Every cell enumerated before the flip-flops is enumerated still
    paths = [ROOT / "cells" / f"{name}.py" for name in FIRST_RELEASE] + [
        CASES / f"{name}.py" for name in ("ep12_bridge", "ep12_chain_swapped",
                                          "ep12_pull_down_only", "ep12_star")]
    sizes = {path.stem: len(fingers_of(path)) for path in paths}
    print(f"fingers: {sizes}")
    assert max(sizes.values()) == breaks.ENUMERATION_FINGERS
    for path in paths:
        fingers = fingers_of(path)
        decision = breaks.decide(fingers, breaks.least_breaks(fingers)[0])
        assert decision.decided == "enumeration", path.stem


def test_one_finger_past_the_enumeration_size():
    fingers = fingers_of(CASES / "ep12_nand3_folded.py")
    assert len(fingers) == breaks.ENUMERATION_FINGERS + 1
    with pytest.raises(breaks.BreaksError, match="7 fingers, past the 6"):
        breaks.least_breaks(fingers)

    # Decide by the Euler bound, and check it against enumeration allowed one finger more
    rows = breaks.study(CASES, HAND_STICKS, names=["ep12_nand3_folded"])
    print(breaks.describe(rows[0]))
    assert (rows[0]["epstick"], rows[0]["least"], rows[0]["decided"], rows[0]["states"]) == (
        0, 0, "Euler bound", 0)
    assert breaks.status(rows[0]) == "at the least"
    assert breaks.enumerate_least(fingers, len(fingers)) == (0, 18576)


# Own search

@pytest.mark.parametrize("folder, used", [("sticks", 1), ("sticks_two_breaks", 2)])
def test_own_search_decides_above_the_bound(folder, used):
    # Hand sticks above the Euler bound leave the least to the own search,
    # which finds the bound with M's fingers apart
    rows = breaks.study(CASES, CASES / folder, names=["ep12_bridge_wide"])
    print(breaks.describe(rows[0]))
    row = rows[0]
    assert (row["epstick"], row["least"], row["bound"], row["decided"]) == (
        used, 0, 0, "own search")
    assert breaks.status(row) == "miss"
    fingers = fingers_of(CASES / "ep12_bridge_wide.py")
    assert breaks.enumerate_least(fingers, len(fingers))[0] == 0


def test_state_count_just_past():
    # The p row is searched out at no break in 7 states, which decides the cell
    fingers = fingers_of(CASES / "ep12_bridge_wide.py")
    enough = breaks.decide(fingers, 1, most_states=7)
    short = breaks.decide(fingers, 1, most_states=6)
    print(f"7 states: {enough}\n6 states: {short}")
    assert (enough.decided, enough.least, enough.states) == ("own search", 0, 7)
    assert (short.decided, short.least, short.states) == ("undecided", None, 6)
    assert "stopped at its count of 6 states" in short.reason


def test_undecided_cell_is_listed_and_exits_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(breaks, "MOST_STATES", 3)
    report = tmp_path / "breaks.md"
    assert breaks.main(["--cells", str(CASES), "--sticks", str(HAND_STICKS),
                        "--report", str(report), "ep12_bridge_wide", "ep12_nand3_folded"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "ep12_bridge_wide: epstick 1, undecided after 3 states" in out
    assert "ep12_nand3_folded: epstick 0, least 0 by Euler bound, 0 states" in out
    assert "misses: none; undecided: ep12_bridge_wide; share 50%" in out
    text = report.read_text()
    assert "| ep12_bridge_wide | 1 | unknown | 0 | undecided | 3 | undecided |" in text
    assert "| ep12_nand3_folded | 0 | 0 | 0 | Euler bound | 0 | at the least |" in text
    assert "1 of 2 logic cells built are at the least (50%)" in text
    assert "- ep12_bridge_wide: the own search stopped at its count of 3 states" in text


SMALL = [ROOT / "cells" / f"{name}.py" for name in FIRST_RELEASE] + sorted(
    path for path in CASES.glob("ep12_*.py")
    if len(fingers_of(path)) <= breaks.ENUMERATION_FINGERS)


@pytest.mark.parametrize("path", SMALL, ids=lambda path: path.stem)
def test_bound_and_search_agree_with_enumeration(path):
    # Each small cell decided as if it were past the enumeration size
    fingers = fingers_of(path)
    least, bound = breaks.least_breaks(fingers)
    decision = breaks.decide(fingers, least, most_fingers=0)
    print(f"{path.stem}: enumeration {least}, bound {bound}, {decision.decided} "
          f"{decision.least} in {decision.states} states")
    assert decision.least == least
    assert decision.decided == ("Euler bound" if least == bound else "own search")
    searched = breaks.search(fingers)
    assert searched.finished and searched.least == least


def swap_rows(fingers):
    swapped = {"p": "n", "n": "p"}
    return [fold.Finger(dataclasses.replace(finger.device, kind=swapped[finger.kind]),
                        finger.index, finger.width) for finger in fingers]


@pytest.mark.parametrize("swap", [False, True], ids=["p_harder", "n_harder"])
def test_the_harder_row_decides(swap):
    # ep12_star's pull-up needs one break and ep12_chain_swapped's pull-down
    # none, then the other way round
    star = [finger for finger in fingers_of(CASES / "ep12_star.py") if finger.kind == "p"]
    chain = [finger for finger in fingers_of(CASES / "ep12_chain_swapped.py")
             if finger.kind == "n"]
    fingers = swap_rows(star + chain) if swap else star + chain
    searched = breaks.search(fingers)
    print(f"swapped {swap}: {searched}")
    assert searched.finished and searched.least == 1
    assert breaks.least_breaks(fingers) == (1, 1)


@pytest.mark.parametrize("swap", [False, True], ids=["p_higher", "n_higher"])
def test_cell_bound_takes_the_higher_row(swap):
    star = [finger for finger in fingers_of(CASES / "ep12_star.py") if finger.kind == "p"]
    chain = [finger for finger in fingers_of(CASES / "ep12_chain_swapped.py")
             if finger.kind == "n"]
    fingers = swap_rows(star + chain) if swap else star + chain
    assert breaks.cell_bound(fingers) == 1
    assert breaks.cell_bound(list(reversed(fingers))) == 1


def random_cell(rng, total):
    # Mostly pull-ups of one or two fingers among few nets
    nets, gates = ["VDD", "a", "b", "c", "d"], ["A", "B", "C", "D"]
    fingers, count = [], 0
    while count < total:
        kind = "p" if rng.random() < 0.75 else "n"
        drain, source = rng.sample(nets, 2)
        device = Device(f"m{len(fingers)}", kind, "model", drain, rng.choice(gates), source,
                        "bulk", 1.0, 0.15)
        size = min(rng.choice([1, 1, 2]), total - count)
        fingers += [fold.Finger(device, index, 1.0) for index in range(size)]
        count += size
    rng.shuffle(fingers)
    return fingers


def test_search_agrees_with_enumeration_on_random_cells():
    # With every finger free, each row's least is its Euler bound, and the
    # row with fewer chains lines up with the other, so no cell lies above it
    rng = random.Random(20240611)
    above = 0
    for trial in range(200):
        fingers = random_cell(rng, rng.choice([5, breaks.ENUMERATION_FINGERS]))
        least, _ = breaks.enumerate_least(fingers)
        bound = breaks.cell_bound(fingers)
        searched = breaks.search(fingers)
        known = breaks.search(fingers, known=least + 1)
        assert searched.finished and searched.least == least, f"trial {trial}"
        assert known.finished and known.least == least, f"trial {trial}"
        above += least > bound
    print(f"200 random cells, {above} of them above the Euler bound")
    assert above == 0


# Garbled and missing sticks

P_ROW = "P  VDD X A M B M A | B Y C Z B"
N_ROW = "N  VSS X A M VSS . . . . . ."


def bridge_wide_sticks(p_row=P_ROW, n_row=N_ROW, header="* ep12_bridge_wide sticks, by hand"):
    return f"{header}\n{p_row}\n{n_row}\n"


def test_fingers_of_one_device_apart_are_read(tmp_path):
    # M's two fingers stand apart with the loop Y, Z between them: no break
    (tmp_path / "ep12_bridge_wide.stk").write_text(
        bridge_wide_sticks(p_row="P  VDD X A M B Y C Z B M A"))
    rows = breaks.study(CASES, tmp_path, names=["ep12_bridge_wide"])
    print(breaks.describe(rows[0]))
    assert (rows[0]["epstick"], rows[0]["least"], rows[0]["decided"]) == (0, 0, "Euler bound")


@pytest.mark.parametrize("text", [
    "",
    "* ep12_bridge_wide sticks, by hand\n",
    f"{P_ROW}\n{N_ROW}\n",
    bridge_wide_sticks(n_row=""),
    bridge_wide_sticks(p_row=N_ROW, n_row=P_ROW),
    bridge_wide_sticks(p_row="P  VDD X A M B M A | B Y C Z"),
    bridge_wide_sticks(p_row="P  | VDD X A M B M A | B Y C Z B"),
    bridge_wide_sticks(p_row="P  VDD X A M B M A | A Y C Z B"),
    bridge_wide_sticks(n_row="N  VSS X A M VSS . . . ."),
    bridge_wide_sticks(p_row=P_ROW + " . .", n_row=N_ROW + " . ."),
    bridge_wide_sticks(n_row="N  VSS X A M VSS . q . . . ."),
    bridge_wide_sticks(n_row="N  VSS X A M . . . . . . ."),
    bridge_wide_sticks(header="* ep12_bridge sticks, by hand"),
    bridge_wide_sticks(p_row="P  VDD X A M B M A | B W C Z B"),
    bridge_wide_sticks(p_row="P  VDD X A M B M A | B Y C Z VDD"),
    bridge_wide_sticks(p_row="P  VDD X A M B M A | B Y C . ."),
    bridge_wide_sticks(p_row="P  VDD X A X VDD X A M B M A | B Y C Z B",
                       n_row="N  VSS X A M VSS . . . . . . . ."),
], ids=["empty", "header_only", "no_header", "one_row", "rows_swapped", "ends_on_gate",
        "break_first", "break_of_one_net", "unequal_columns", "empty_column", "net_with_no_finger",
        "finger_with_no_net", "other_header", "other_gate", "other_net",
        "finger_missing", "finger_extra"])
def test_garbled_sticks_fail(text, tmp_path):
    (tmp_path / "ep12_bridge_wide.stk").write_text(text)
    with pytest.raises(breaks.BreaksError) as error:
        breaks.study(CASES, tmp_path, names=["ep12_bridge_wide"])
    print(error.value)


def test_unreadable_sticks_fail(tmp_path, capsys):
    (tmp_path / "ep12_bridge_wide.stk").write_bytes(b"\xff\xfe\x00P\n")
    assert breaks.main(["--cells", str(CASES), "--sticks", str(tmp_path), "--report",
                        str(tmp_path / "breaks.md"), "ep12_bridge_wide"]) == 1
    assert "ep12_bridge_wide.stk" in capsys.readouterr().err
    assert not (tmp_path / "breaks.md").exists()


def test_missing_sticks_fail(tmp_path, capsys):
    assert breaks.main(["--cells", str(CASES), "--sticks", str(tmp_path), "--report",
                        str(tmp_path / "breaks.md"), "ep12_bridge_wide"]) == 1
    assert "no stick diagram" in capsys.readouterr().err


def test_hand_sticks_read_as_epstick_reads_them():
    for path in sorted(CASES.glob("sticks*/*.stk")):
        text = path.read_text()
        print(f"{path.relative_to(CASES)}: {breaks.sticks_breaks(text)} breaks")
        assert breaks.sticks_breaks(text) == len(sticks.read(text).breaks())
