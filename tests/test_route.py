# li1 router: every terminal joins its net, and a boxed-in terminal fails

import pytest

from epstick.route import RouteError, Router, rect


def connected(shapes, start):
    # Pieces reached from start through touching rectangles
    reached, frontier = {start}, [start]
    while frontier:
        shape = frontier.pop()
        for other in shapes:
            if other not in reached and other.touches(shape):
                reached.add(other)
                frontier.append(other)
    return reached


def test_every_terminal_of_a_three_way_net_joins():
    router = Router("ep12_test", 1.84)
    terminals = [rect(0.145, 0.425, 0.315, 0.595, "n"),
                 rect(1.525, 0.425, 1.695, 0.595, "n"),
                 rect(0.835, 3.145, 1.005, 3.315, "n")]
    for terminal in terminals:
        router.add(terminal)
    router.route("n", terminals)
    shapes = router.net_shapes("n")
    reached = connected(shapes, terminals[0])
    assert all(terminal in reached for terminal in terminals)


def test_terminal_boxed_in_by_another_net_fails():
    router = Router("ep12_test", 1.84)
    inside = rect(0.835, 1.785, 1.005, 1.955, "n")
    outside = rect(0.145, 0.425, 0.315, 0.595, "n")
    for shape in (inside, outside,
                  rect(0.5, 1.4, 1.35, 1.6, "wall"), rect(0.5, 2.15, 1.35, 2.35, "wall"),
                  rect(0.5, 1.4, 0.7, 2.35, "wall"), rect(1.15, 1.4, 1.35, 2.35, "wall")):
        router.add(shape)
    with pytest.raises(RouteError, match="ep12_test: net n cannot be routed"):
        router.route("n", [outside, inside])


def walled(layers):
    # Two terminals either side of a li1 wall of another net across the row
    router = Router("ep12_test", 2.30)
    router.layers = layers
    left = rect(0.145, 1.0, 0.315, 1.5, "n")
    right = rect(1.985, 1.0, 2.155, 1.5, "n")
    for shape in (left, right, rect(1.065, 0.34, 1.235, 3.74, "wall")):
        router.add(shape)
    return router, left, right


def joined_through_layers(shapes, start):
    # Pieces reached through touching shapes of one layer, or li1 and met1 through an mcon
    def meet(a, b):
        if a.layer == b.layer or "mcon" in (a.layer, b.layer):
            return a.touches(b)
        return False
    reached, frontier = {start}, [start]
    while frontier:
        shape = frontier.pop()
        for other in shapes:
            if other not in reached and meet(shape, other):
                reached.add(other)
                frontier.append(other)
    return reached


def test_li1_wall_fails_on_li1_alone():
    router, left, right = walled(("li1",))
    with pytest.raises(RouteError, match="ep12_test: net n cannot be routed on li1$"):
        router.route("n", [left, right])


def test_met1_crosses_a_li1_wall():
    router, left, right = walled(("li1", "met1"))
    router.route("n", [left, right])
    shapes = router.net_shapes("n")
    print("\n".join(str(shape) for shape in shapes))
    assert right in joined_through_layers(shapes, left)
    cuts = [shape for shape in shapes if shape.layer == "mcon"]
    met1 = [shape for shape in shapes if shape.layer == "met1"]
    assert len(cuts) == 2 and met1
    # Every met1 shape on a track between the rails, each mcon inside li1 and met1
    for shape in met1:
        assert 0.38 - 1e-6 <= shape.y0 and shape.y1 <= 4.08 - 0.38 + 1e-6
    for cut in cuts:
        assert any(s.layer == "li1" and s.contains(cut) for s in shapes)
        assert any(s.layer == "met1" and s.contains(cut) for s in shapes)


def test_wall_on_both_layers_fails():
    router, left, right = walled(("li1", "met1"))
    for track in router.met1_rows:
        router.add(rect(0.9, track - 0.07, 1.4, track + 0.07, "wall", "met1"))
    with pytest.raises(RouteError, match="ep12_test: net n cannot be routed on li1 or met1"):
        router.route("n", [left, right])


@pytest.mark.parametrize("layer, gap, clean", [
    ("met1", 0.14, True), ("met1", 0.135, False),
    ("li1", 0.17, True), ("li1", 0.165, False),
])
def test_spacing_between_nets(layer, gap, clean):
    router = Router("ep12_test", 2.30)
    router.add(rect(0.5, 1.8, 1.0, 1.94, "a", layer))
    other = rect(1.0 + gap, 1.8, 1.5, 1.94, "b", layer)
    assert router.clean([other], "b") is clean
    # Either order of the two shapes
    router = Router("ep12_test", 2.30)
    router.add(other)
    assert router.clean([rect(0.5, 1.8, 1.0, 1.94, "a", layer)], "a") is clean


@pytest.mark.parametrize("gap, clean", [(0.19, True), (0.185, False)])
def test_mcons_of_one_net_keep_ct2(gap, clean):
    router = Router("ep12_test", 2.30)
    router.add(rect(0.5, 1.785, 0.67, 1.955, "a", "mcon"))
    assert router.clean([rect(0.67 + gap, 1.785, 0.84 + gap, 1.955, "a", "mcon")], "a") is clean


def test_met1_keeps_clear_of_the_rails():
    router = Router("ep12_test", 2.30)
    assert router.clean([rect(0.5, 0.38, 1.0, 0.52, "a", "met1")], "a")
    assert not router.clean([rect(0.5, 0.375, 1.0, 0.515, "a", "met1")], "a")
    assert not router.clean([rect(0.5, 3.56, 1.0, 3.705, "a", "met1")], "a")


# Pins the block's router can reach from met1

@pytest.mark.parametrize("gap, clear", [(0.14, True), (0.135, False)])
def test_pin_crossing_keeps_met1_space_to_the_cells_met1(gap, clear):
    router = Router("ep12_test", 2.30)
    x, y = router.columns[1], 1.87
    edge = x + 0.16 + gap
    router.add(rect(edge, y - 0.07, edge + 0.5, y + 0.07, "other", "met1"))
    assert router.reachable(x, y) is clear


def test_pin_avoids_a_crossing_under_the_cells_met1():
    router = Router("ep12_test", 2.30)
    y = 1.87
    left, right = router.columns[1], router.columns[3]
    router.add(rect(left - 0.085, y - 0.085, right + 0.085, y + 0.085, "A"))
    assert router.pin("A") == (left, y)
    router.add(rect(left - 0.2, y - 0.07, left + 0.2, y + 0.07, "other", "met1"))
    assert router.pin("A") == (right, y)


def test_pin_under_met1_everywhere_takes_a_crossing_under_met1():
    # The pin check on the LEF reports such a pin; the build keeps the cell
    router = Router("ep12_test", 1.38)
    router.add(rect(0.145, 1.785, 0.315, 1.955, "A"))
    for track in router.rows:
        router.add(rect(0.0, track - 0.07, 1.38, track + 0.07, "other", "met1"))
    assert router.pin("A") == (0.23, 1.87)
    assert not router.reachable(0.23, 1.87)
