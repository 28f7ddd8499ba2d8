# Negotiated routing: every net joined, clean, or a stated failure

import pytest

from epstick.layout import check_spacing
from epstick.negotiate import NEAR_DONE, STALL_ROUNDS, Negotiation, negotiate, stalled
from epstick.route import RouteError, Router, rect
from test_route import joined_through_layers


def crossing():
    # Two nets whose straight paths cross in the middle of the row
    router = Router("ep12_test", 2.30)
    router.layers = ("li1", "met1")
    router.directed = True
    terminals = {
        "a": [rect(0.145, 1.78, 0.315, 1.96, "a"), rect(1.985, 1.78, 2.155, 1.96, "a")],
        "b": [rect(1.065, 0.42, 1.235, 0.6, "b"), rect(1.065, 3.14, 1.235, 3.32, "b")],
    }
    for shapes in terminals.values():
        for shape in shapes:
            router.add(shape)
    return router, terminals


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_crossing_nets_join_and_keep_their_spacing(order):
    router, terminals = crossing()
    laid = negotiate(router, terminals, order)
    for net, shapes in terminals.items():
        wires = laid.net_shapes(net)
        print(net, len(wires), "shapes")
        assert all(shape in joined_through_layers(wires, shapes[0]) for shape in shapes)
    check_spacing("ep12_test", laid.shapes, laid.template)
    # The router given is left as it was
    assert len(router.shapes) == 4


def test_net_walled_in_on_both_layers_fails():
    router, terminals = crossing()
    for shape in (rect(0.5, 0.34, 0.67, 3.74, "wall"),):
        router.add(shape)
    for track in router.met1_rows:
        router.add(rect(0.45, track - 0.07, 0.72, track + 0.07, "wall", "met1"))
    with pytest.raises(RouteError, match="ep12_test: net a cannot be routed on li1 or met1"):
        negotiate(router, terminals, ["a", "b"])


def test_conflict_left_after_the_rounds_fails():
    # One round in which the first net takes the straight path of the second
    router, terminals = crossing()
    router.layers = ("li1",)
    with pytest.raises(RouteError, match="nets still conflict after 1 rounds"):
        negotiate(router, terminals, ["a", "b"], rounds=1)


def test_shared_places_are_found_in_either_order():
    router, terminals = crossing()
    router.layers = ("li1",)
    negotiation = Negotiation(router, terminals, ["a", "b"])
    for net in ("a", "b"):
        negotiation.route_net(net)
    shared = negotiation.conflicts()
    owners = {net for net, used in negotiation.used.items() if set(used) & shared}
    assert owners == {"a", "b"}


def test_a_long_wire_is_seen_from_every_bin_it_spans():
    router = Router("ep12_test", 2.30)
    router.add(rect(0.1, 1.8, 2.2, 1.97, "a"))
    assert not router.clean([rect(1.9, 2.13, 2.07, 2.3, "b")], "b")
    assert router.clean([rect(1.9, 2.14, 2.07, 2.31, "b")], "b")


def test_met1_over_a_ports_li1_costs_more():
    router, terminals = crossing()
    negotiation = Negotiation(router, terminals, ["a", "b"], ports=["a"])
    priced = {(negotiation.xs[i], negotiation.ys[j])
              for (_, i, j, layer) in negotiation.history if layer == "met1"}
    print(sorted(priced))
    assert priced
    # Near a's terminals at y = 1.87, nowhere near b's at the rows' ends
    assert all(abs(y - 1.87) < 0.5 for _, y in priced)
    assert not Negotiation(router, terminals, ["a", "b"]).history


# Stalled negotiation

def test_one_round_short_of_the_stall_goes_on():
    counts = [9, 5] + [5] * (STALL_ROUNDS - 1)
    assert not stalled(counts)


def test_the_stall_count_of_rounds_with_no_new_least_stops():
    counts = [9, 5] + [5] * STALL_ROUNDS
    assert stalled(counts)


@pytest.mark.parametrize("first, second", [(7, 4), (4, 7)])
def test_a_new_least_restarts_the_count(first, second):
    # The least of the two counts before the run decides, whichever comes first
    run = [min(first, second)] * (STALL_ROUNDS - 1)
    assert not stalled([first, second] + [min(first, second) - 1] + run)
    assert stalled([first, second] + [min(first, second)] * STALL_ROUNDS)


def test_rounds_near_done_never_stall():
    # Nothing shared but a failing fill, or one pair shared: the negotiation goes on
    for near in (0, NEAR_DONE):
        assert not stalled([9, near] + [near] * (3 * STALL_ROUNDS))
        assert not stalled([9, near] + [near + 1] * (STALL_ROUNDS - 1) + [near])
    assert stalled([9, NEAR_DONE] + [NEAR_DONE + 1] * STALL_ROUNDS)


def test_a_stall_below_one_round_fails():
    with pytest.raises(ValueError, match="a stall of 0 rounds"):
        stalled([3, 2, 1], 0)


def test_negotiation_that_stalls_stops_before_its_rounds():
    # The first net takes the straight path of the second on li1 alone, which
    # never clears, so the conflict count stalls
    router, terminals = crossing()
    router.layers = ("li1",)
    negotiation = Negotiation(router, terminals, ["a", "b"])
    with pytest.raises(RouteError, match="nets a, b still share .* no round of the last 2 "):
        negotiation.run(rounds=40, stall=2)
    print(f"counts: {negotiation.counts_by_round}")
    assert len(negotiation.counts_by_round) < 40
