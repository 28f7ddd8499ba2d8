# Bound bench: a bound that refuses a layout that routes is found

import pytest

from epstick import boundbench, route


def test_the_bounds_refuse_no_layout_of_the_inverter_that_routes(capsys):
    assert boundbench.main(["--orders", "2", "ep12_inv_1"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "54 attempts, 0 refused by a bound, 54 routed, 0 refused though they routed" in out


def test_a_bound_that_refuses_everything_is_found(monkeypatch, capsys):
    # Planted: the track bound claims that every layout has a net too many
    monkeypatch.setattr(route.Router, "rows_shortfall",
                        lambda router, terminals: (1.87, ["A"], 0))
    assert boundbench.main(["--orders", "1", "ep12_inv_1"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "27 attempts, 27 refused by a bound, 27 routed, 27 refused though they routed" in out


def test_an_unknown_cell_fails(capsys):
    assert boundbench.main(["ep12_nothing"]) == 1
    assert "no logic cell or case named ep12_nothing" in capsys.readouterr().err


def test_the_ladder_is_the_builds():
    # 8 variants on li1 alone, 16 greedy with met1, 3 negotiated
    variants = boundbench.ladder()
    assert len(variants) == 27
    assert sum(1 for variant in variants if variant[-1]) == 3
    assert sum(1 for variant in variants if variant[0] == ("li1",)) == 8
