# Routing bounds: nets that must cross one x or one track, against the room there

import pytest

from epstick.route import Router, matching, rect, touching

TRACKS_ABOVE_WALL = (2.55, 2.89, 3.23, 3.57)


def square(x, y, net):
    return rect(x - 0.085, y - 0.085, x + 0.085, y + 0.085, net)


def walled(count):
    # A wall of another net at x 1.15 leaves the four tracks above 2.29 free
    # there; count nets run from x 0.23 to 2.07, the last below the wall
    router = Router("ep12_test", 2.30)
    router.add(rect(1.065, 0.34, 1.235, 2.29, "wall"))
    ys = list(TRACKS_ABOVE_WALL[:count]) + [0.85] * max(0, count - len(TRACKS_ABOVE_WALL))
    terminals = {"wall": [router.shapes[0]]}
    for index, y in enumerate(ys):
        net = f"n{index}"
        terminals[net] = [square(0.23, y, net), square(2.07, y, net)]
        for shape in terminals[net]:
            router.add(shape)
    return router, terminals


def test_as_many_nets_as_free_tracks_pass():
    router, terminals = walled(4)
    assert router.shortfall(terminals) is None


def test_one_net_past_the_free_tracks_fails():
    router, terminals = walled(5)
    short = router.shortfall(terminals)
    print(f"short: {short}")
    assert short is not None
    x, nets, tracks = short
    assert abs(x - 1.15) < 1e-6 and tracks == 4 and len(nets) == 5


def test_a_net_that_spans_the_cut_needs_no_track():
    router, terminals = walled(5)
    terminals["n4"].append(rect(0.145, 0.765, 2.155, 0.935, "n4"))
    assert router.shortfall(terminals) is None


def stacked(count):
    # count nets from y 0.51 to 3.57, one a column, and another net's square
    # on the 1.87 track at x 1.15
    router = Router("ep12_test", 2.30)
    wall = square(1.15, 1.87, "wall")
    router.add(wall)
    terminals = {"wall": [wall]}
    for index, x in enumerate((0.23, 0.69, 1.15, 1.61, 2.07)[:count]):
        net = f"n{index}"
        terminals[net] = [square(x, 0.51, net), square(x, 3.57, net)]
        for shape in terminals[net]:
            router.add(shape)
    return router, terminals


def test_as_many_nets_as_room_on_a_track_pass():
    router, terminals = stacked(4)
    assert router.rows_shortfall(terminals) is None


def test_one_net_past_the_room_on_a_track_fails():
    router, terminals = stacked(5)
    short = router.rows_shortfall(terminals)
    print(f"short: {short}")
    assert short is not None
    y, nets, room = short
    assert abs(y - 1.87) < 1e-6 and room == 4 and len(nets) == 5


def test_bounds_on_a_cell_that_routes_refuse_nothing():
    router, terminals = walled(4)
    router.route("n0", terminals["n0"])
    assert router.shortfall(terminals) is None and router.rows_shortfall(terminals) is None


@pytest.mark.parametrize("usable, count", [
    ({"a": [1], "b": [1]}, 1),
    ({"a": [1, 2], "b": [1]}, 2),
    ({"b": [1], "a": [1, 2]}, 2),
    ({"a": [], "b": [2]}, 1),
])
def test_matching_in_both_orders(usable, count):
    assert matching(usable) == count


def test_touching_shapes_group_in_either_order():
    one, two, three = (rect(0, 0, 1, 1, "n"), rect(1, 0, 2, 1, "n"), rect(5, 0, 6, 1, "n"))
    for shapes in ([one, two, three], [three, two, one], [one, three, two]):
        groups = sorted(len(group) for group in touching(shapes))
        assert groups == [1, 2]
