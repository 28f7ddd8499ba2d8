# Order search: bound, count, ranking and determinism

from pathlib import Path

import pytest

from epstick import breaks, fold, order, sticks
from epstick.devices import Device
from test_breaks import fingers_of

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "breaks"


def device(name, kind, drain, gate, source, width=1.0):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8_hvt"
    return Device(name, kind, model, drain, gate, source, "VNB" if kind == "n" else "VPB",
                  width, 0.15)


def test_free_fingers_reach_the_euler_bound():
    # ep12_bridge's pull-up has an Euler trail only through the middle of its
    # folded device, which free fingers allow
    fingers = fingers_of(CASES / "ep12_bridge.py")
    assert breaks.least_breaks(fingers) == (0, 0)
    result = order.search("ep12_bridge", fingers)
    print(f"ep12_bridge: {result.breaks} breaks, bound {result.bound}, "
          f"{result.expanded} states")
    assert (result.breaks, result.bound, result.proved) == (0, 0, True)
    assert not result[0].sticks.breaks()
    up_m = [index for index, column in enumerate(result[0].columns)
            if column.p and column.p.device.name == "up_m"]
    assert len(up_m) == 2 and up_m[1] - up_m[0] > 1


def detour():
    # Eight fingers whose first dive takes a break above the Euler bound
    rows = [("n", "a", "C", "c"), ("n", "b", "D", "VSS"), ("p", "VDD", "B", "c"),
            ("p", "c", "A", "a"), ("p", "c", "D", "b"), ("p", "a", "A", "VDD"),
            ("n", "VSS", "A", "a"), ("n", "a", "A", "b")]
    return [fold.Finger(device(f"m{index}", kind, drain, gate, source), 0, 1.0)
            for index, (kind, drain, gate, source) in enumerate(rows)]


def test_count_reached_is_not_proved():
    fingers = detour()
    result = order.search("ep12_detour", fingers, most_states=3)
    print(f"ep12_detour within 3 states: {result.breaks} breaks, bound {result.bound}")
    assert not result.proved
    assert result.bound == 0 and result.breaks >= 1
    assert result.expanded == 4
    assert len(result[0].sticks.breaks()) == result.breaks
    full = order.search("ep12_detour", fingers)
    assert (full.breaks, full.bound, full.proved) == (0, 0, True)


def test_count_reached_at_the_bound_is_proved():
    # The first order found reaches the Euler bound, so the count cannot leave it open
    fingers = fingers_of(ROOT / "cells" / "ep12_a21oi_1.py")
    result = order.search("ep12_a21oi_1", fingers, most_states=1)
    assert (result.breaks, result.bound, result.proved) == (0, 0, True)


@pytest.mark.parametrize("cell", ["ep12_a21oi_1", "ep12_nand2_1", "ep12_buf_2", "ep12_tie"])
def test_input_order_does_not_decide(cell):
    fingers = fingers_of(ROOT / "cells" / f"{cell}.py")
    forward = order.search(cell, fingers)
    backward = order.search(cell, list(reversed(fingers)))
    assert sticks.write(forward[0].sticks) == sticks.write(backward[0].sticks)
    assert [(column.p and column.p.label, column.n and column.n.label)
            for column in forward[0].columns] == [
           (column.p and column.p.label, column.n and column.n.label)
           for column in backward[0].columns]
    assert forward.expanded == backward.expanded


def test_equal_cost_orders_in_both_orders():
    # Two orders of one nand2 with equal breaks, density and width: the sticks decide
    fingers = fingers_of(ROOT / "cells" / "ep12_nand2_1.py")
    found = order.search("ep12_nand2_1", fingers)
    first, second = found[0], next(candidate for candidate in found
                                   if (candidate.breaks, candidate.density, len(candidate.columns))
                                   == (found[0].breaks, found[0].density, len(found[0].columns))
                                   and candidate.sticks != found[0].sticks)
    for pair in ([first, second], [second, first]):
        best = order.rank("ep12_nand2_1", [candidate.columns for candidate in pair])[0]
        assert best.sticks == first.sticks


def test_fewer_breaks_then_lower_density_first():
    fingers = fingers_of(CASES / "ep12_star.py")
    found = order.search("ep12_star", fingers)
    fewest = found[0]
    assert fewest.breaks == 1
    worse = next(candidate for candidate in order.fallbacks("ep12_star", fingers, found))
    assert worse.breaks == 2
    denser = next(candidate for candidate in found if candidate.density > fewest.density)
    for pair in ([fewest, worse, denser], [denser, worse, fewest]):
        ranked = order.rank("ep12_star", [candidate.columns for candidate in pair])
        assert [(c.breaks, c.density) for c in ranked] == [
            (fewest.breaks, fewest.density), (denser.breaks, denser.density), (2, worse.density)]


@pytest.mark.parametrize("text, density", [
    ("* x\nP  VDD A Y\nN  VSS A Y\n", 0),
    ("* x\nP  VDD A Y B VDD\nN  Y A s B VSS\n", 1),
    # A and q cross the boundaries at one end, none at the other, in both orders
    ("* x\nP  VDD A q B q A VDD C Y\nN  . . . . . . . . .\n", 2),
    ("* x\nP  Y C VDD A q B q A VDD\nN  . . . . . . . . .\n", 2),
])
def test_channel_density(text, density):
    assert order.channel_density(sticks.read(text)) == density


def test_nothing_to_order_fails():
    with pytest.raises(order.OrderError, match="no fingers"):
        order.search("ep12_empty", [])


def test_unknown_finger_kind_fails():
    odd = fold.Finger(device("m", "q", "Y", "A", "VSS"), 0, 0.65)
    with pytest.raises(order.OrderError, match="neither p nor n"):
        order.search("ep12_odd", [odd])


def test_rows_of_eight_are_proved_within_the_count():
    # Eight parallel pull-ups and an eight-high stack: the largest first-release size
    gates = [f"G{index}" for index in range(8)]
    fingers = []
    for index, gate in enumerate(gates):
        fingers += fold.fold(device(f"up{index}", "p", "Y", gate, "VDD"))
        below = "VSS" if index == 7 else f"n{index + 1}"
        fingers += fold.fold(device(f"down{index}", "n", "Y" if index == 0 else f"n{index}",
                                    gate, below, 0.65))
    result = order.search("ep12_nand8", fingers)
    print(f"nand8: {result.breaks} breaks, {result.expanded} states, "
          f"{len(result.candidates)} orders ranked")
    assert result.proved and result.breaks == 0
    assert result.expanded <= order.MOST_STATES


# Transmission gates, columns and cut columns

LARGER = Path(__file__).parent / "cases" / "larger"


def test_transmission_gate_halves_share_a_column():
    fingers = fingers_of(LARGER / "ep12_tgxor2_1.py")
    result = order.search("ep12_tgxor2_1", fingers)
    for candidate in result:
        pairs = {(column.p.device.name if column.p else None,
                  column.n.device.name if column.n else None) for column in candidate.columns}
        assert ("pass_up", "pass_down") in pairs


def test_two_p_devices_on_one_pair_of_nets_pair_with_nothing():
    p_fingers = [fold.Finger(device(name, "p", "Y", "B", "A"), 0, 1.0) for name in ("u1", "u2")]
    n_fingers = [fold.Finger(device("d1", "n", "Y", "C", "A"), 0, 0.65)]
    assert order.transmission_gates(p_fingers, n_fingers) == {}
    assert order.transmission_gates(p_fingers[:1], n_fingers) == {("P", 0): 0, ("N", 0): 0}


def test_fewest_columns_among_the_least_breaks(built):
    # The flip-flop's rows hold 17 fingers each: the least breaks fit 17
    # columns. Its order is read from the build, not searched again.
    text = (built / "sticks" / "ep12_dfbbp_1.stk").read_text()
    diagram = sticks.read(text, "ep12_dfbbp_1")
    print(text)
    assert (len(diagram.breaks()), diagram.columns) == (3, 17)


def test_first_order_has_the_fewest_columns():
    # Six pull-ups and six pull-downs fit six columns at no break
    fingers = fingers_of(LARGER / "ep12_a21oi_2.py")
    result = order.search("ep12_a21oi_2", fingers)
    assert (result.breaks, len(result[0].columns)) == (0, 6)


@pytest.mark.parametrize("reverse", [False, True])
def test_fewer_columns_rank_before_fewer_cuts(reverse):
    up = fold.Finger(device("up", "p", "Y", "A", "VDD"), 0, 1.0)
    down = fold.Finger(device("down", "n", "Y", "B", "VSS"), 0, 0.65)
    cut = (order.Column(up, down),)
    apart = (order.Column(up, None), order.Column(None, down))
    orders = [cut, apart][::-1] if reverse else [cut, apart]
    ranked = order.rank("ep12_test", orders)
    assert [len(candidate.columns) for candidate in ranked] == [1, 2]


@pytest.mark.parametrize("reverse", [False, True])
def test_fewer_cuts_rank_before_lower_density(reverse):
    a_up = fold.Finger(device("a_up", "p", "Y", "A", "VDD"), 0, 1.0)
    b_up = fold.Finger(device("b_up", "p", "Y", "B", "VDD"), 0, 1.0)
    a_down = fold.Finger(device("a_down", "n", "Y", "A", "VSS"), 0, 0.65)
    b_down = fold.Finger(device("b_down", "n", "Y", "B", "VSS"), 0, 0.65)
    shared = (order.Column(a_up, a_down), order.Column(b_up, b_down, True, True))
    crossed = (order.Column(a_up, b_down), order.Column(b_up, a_down, True, True))
    orders = [shared, crossed][::-1] if reverse else [shared, crossed]
    ranked = order.rank("ep12_test", orders)
    cuts = [sum(1 for column in candidate.columns if column.p.gate != column.n.gate)
            for candidate in ranked]
    assert cuts == [0, 2]


# Split search and free fingers

def test_buf_2_splits_and_keeps_no_break():
    fingers = fingers_of(ROOT / "cells" / "ep12_buf_2.py")
    groups = order.parts(fingers)
    assert sorted(len(group) for group in groups) == [2, 4]
    joined, states = order.split_search("ep12_buf_2", groups, order.MOST_STATES,
                                        order.MOST_ORDERS)
    print(f"ep12_buf_2 split: {joined[0].breaks} breaks in {states} states")
    assert joined[0].breaks == 0 and len(joined[0].sticks.breaks()) == 0
    result = order.search("ep12_buf_2", fingers)
    assert (result.breaks, result.bound, result.proved) == (0, 0, True)


def test_flip_flop_parts_share_only_the_rails():
    fingers = fingers_of(ROOT / "cells" / "ep12_dfbbp_1.py")
    groups = order.parts(fingers)
    # The clock pair, the two outputs, the master's and the slave's NAND2 on
    # SET_B, and the rest joined through mf, sf and the transmission gates
    assert sorted(len(group) for group in groups) == [2, 2, 2, 2, 4, 4, 18]
    for group in groups:
        own = {net for finger in group for net in (finger.device.source, finger.device.drain)}
        others = {net for other in groups if other is not group for finger in other
                  for net in (finger.device.source, finger.device.drain)}
        assert own & others <= {"VDD", "VSS"}


def part(name, p_source, p_drain, n_source, n_drain, gate):
    return [fold.Finger(device(f"{name}_up", "p", p_drain, gate, p_source), 0, 1.0),
            fold.Finger(device(f"{name}_down", "n", n_drain, gate, n_source, 0.65), 0, 0.65)]


@pytest.mark.parametrize("reverse", [False, True])
def test_join_takes_the_rail_meeting_in_either_order(reverse):
    # Two inverters meet with no break only where the one ends on the rails
    # and the other starts on them
    first = part("first", "VDD", "X", "VSS", "X", "A")
    second = part("second", "VDD", "Y", "VSS", "Y", "B")
    groups = [first, second][::-1] if reverse else [first, second]
    tables = []
    for group in groups:
        table, _ = order.part_table("ep12_test", group, 1000, 100)
        tables.append(table)
    orders, _ = order.join(tables, 100)
    ranked = order.rank("ep12_test", orders)
    assert ranked[0].breaks == 0 and len(ranked[0].columns) == 2
    assert order.meeting(("VDD", "VSS"), ("VDD", "VSS")) == 0
    assert order.meeting(("VDD", "VSS"), ("VDD", None)) == 1
    assert order.meeting((None, "VSS"), ("VDD", "VSS")) == 1


def test_two_alike_pairs_order_with_no_break():
    # The second of two alike devices may only follow the first; an order
    # that never places it is no order at all
    fingers = fingers_of(CASES / "ep12_inv_pairs.py")
    result = order.search("ep12_inv_pairs", fingers)
    print(sticks.write(result[0].sticks))
    assert (result.breaks, result.proved) == (0, True)
    assert len(result[0].columns) == 2


def test_folded_fingers_stand_apart_in_a21oi_2():
    # Held to neighbouring columns, a21oi_2 needs a break; free fingers need none
    fingers = fingers_of(LARGER / "ep12_a21oi_2.py")
    result = order.search("ep12_a21oi_2", fingers)
    print(sticks.write(result[0].sticks))
    assert (result.breaks, result.bound, result.proved) == (0, 0, True)
    apart = [[index for index, column in enumerate(result[0].columns)
              if column.n and column.n.device.name == name] for name in ("down_a1", "down_a2", "down_b1")]
    assert any(places[1] - places[0] > 1 for places in apart)


def test_whole_search_finds_a_part_set_inside_another():
    # A's n row passes through VSS in the middle and ends on x and y, and B's
    # rows close on the rails, so B fits inside A with no break, which placing
    # whole parts one after the other never reaches
    fingers = [fold.Finger(device(name, kind, drain, gate, source, width), 0, width)
               for name, kind, drain, gate, source, width in (
                   ("a1", "p", "x", "A", "VDD", 1.0), ("a2", "p", "y", "C", "VDD", 1.0),
                   ("a5", "p", "x", "E", "y", 1.0), ("a3", "n", "y", "A", "VSS", 0.65),
                   ("a4", "n", "x", "C", "VSS", 0.65),
                   ("b1", "p", "z", "B", "VDD", 1.0), ("b2", "p", "z", "D", "VDD", 1.0),
                   ("b3", "n", "z", "B", "VSS", 0.65), ("b4", "n", "z", "D", "VSS", 0.65))]
    groups = order.parts(fingers)
    assert sorted(len(group) for group in groups) == [4, 5]
    joined, _ = order.split_search("ep12_nested", groups, order.MOST_STATES, order.MOST_ORDERS)
    result = order.search("ep12_nested", fingers)
    print(sticks.write(result[0].sticks))
    assert joined[0].breaks == 1
    assert (result.breaks, result.bound, result.proved) == (0, 0, True)
