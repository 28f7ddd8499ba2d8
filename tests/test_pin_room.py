# The build's choice of layout: the first whose every pin has room for the
# block router's via, else the first that routed

from pathlib import Path

import pytest

from epstick import build, layout
from epstick.route import RouteError
from epstick.template import EP12

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "cells" / "ep12_inv_1.py"


def fake_draws(monkeypatch, outcomes):
    # Replace layout.draw: each attempt takes the next outcome, a list of
    # blocked pins for a layout that routes or None for one that does not
    calls = []
    real = layout.draw

    def draw(*args, **kwargs):
        index = len(calls)
        calls.append(index)
        outcome = outcomes[index] if index < len(outcomes) else None
        if outcome is None:
            raise RouteError(f"ep12_inv_1: route: attempt {index + 1} fails")
        drawn = real(*args, **kwargs)
        drawn.blocked = list(outcome)
        return drawn

    monkeypatch.setattr(layout, "draw", draw)
    return calls


def test_clean_first_layout_is_taken_at_once(monkeypatch, capsys):
    calls = fake_draws(monkeypatch, [[]])
    drawn, _ = build.draw_logic(build.CellSource(INVERTER), EP12)
    assert (drawn.attempts, drawn.blocked, len(calls)) == (1, [], 1)
    assert "no room for a via" not in capsys.readouterr().out


def test_blocked_layout_gives_way_to_a_later_clean_one(monkeypatch, capsys):
    calls = fake_draws(monkeypatch, [None, ["A"], None, []])
    drawn, _ = build.draw_logic(build.CellSource(INVERTER), EP12)
    out = capsys.readouterr().out
    print(out)
    assert (drawn.attempts, drawn.blocked, len(calls)) == (4, [], 4)
    assert "routed at attempt 2 on li1; no room for a via at A" in out
    assert "routed at attempt 4 on li1\n" in out


@pytest.mark.parametrize("first", [["A"], ["A", "Y"]])
def test_every_layout_blocked_takes_the_first_that_routed(monkeypatch, capsys, first):
    # Two blocked layouts with different pins, in both orders of their sizes:
    # the first that routed is taken, never the one with fewer blocked pins
    second = ["Y"] if len(first) == 2 else ["A", "Y"]
    outcomes = [None, first, second] + [None] * build.MOST_ATTEMPTS
    calls = fake_draws(monkeypatch, outcomes)
    drawn, _ = build.draw_logic(build.CellSource(INVERTER), EP12)
    out = capsys.readouterr().out
    assert (drawn.attempts, drawn.blocked) == (2, first)
    assert len(calls) == build.MOST_ATTEMPTS
    assert (f"no layout within {build.MOST_ATTEMPTS} attempts leaves every pin room for a "
            f"via; taking attempt 2, whose pins {', '.join(first)} carry any met1") in out


def test_no_layout_that_routes_still_stops_the_build(monkeypatch):
    fake_draws(monkeypatch, [None] * build.MOST_ATTEMPTS)
    with pytest.raises(build.BuildError, match=r"attempt \d+ fails \(128 routing attempts"):
        build.draw_logic(build.CellSource(INVERTER), EP12)


def test_drawn_layout_names_its_blocked_pins():
    # A real draw of the inverter leaves both of its pins room for a via
    source = build.CellSource(INVERTER)
    drawn, _ = build.draw_logic(source, EP12)
    assert drawn.blocked == []
    assert sorted(drawn.pins) == ["A", "Y"]
