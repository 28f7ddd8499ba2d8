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
