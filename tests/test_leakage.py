# Leakage floor of the characteriser

import re

import pytest

from epstick import characterize as ch
from epstick import spice

TT = spice.CORNERS["tt_025C_1v80"]
FLOOR = ch.LEAKAGE_FLOOR


def tie():
    return ch.model("ep12_tie", ["HI", "LO", "VDD", "VSS", "VPB", "VNB"],
                    {"HI": "OUTPUT", "LO": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
                     "VPB": "INOUT", "VNB": "INOUT"}, {"HI": "1", "LO": "0"}, 5.6304)


def written_leakage(cell, results):
    # Write the Liberty of one cell and read its leakage figures back
    text = ch.liberty(TT, [cell], {cell.name: ch.tables(cell, TT, results)})
    mean = float(re.search(r"cell_leakage_power : (\S+);", text).group(1))
    states = [float(value) for value in re.findall(r"value : (\S+);", text)]
    return mean, states


def test_negative_residue_is_written_at_the_floor():
    print("tie at tt with the residue of -4.2e-8 nW")
    mean, states = written_leakage(tie(), {"leak0": -4.2e-8})
    assert mean == pytest.approx(FLOOR)
    assert states == []


def test_zero_is_written_at_the_floor():
    assert ch.leakage_figure({"leak0": 0.0}, "leak0") == FLOOR
    assert ch.leakage_figure({"leak0": -0.0}, "leak0") == FLOOR


def test_just_above_the_floor_is_kept():
    value = FLOOR * 1.01
    assert ch.leakage_figure({"leak0": value}, "leak0") == value


def test_just_below_the_floor_is_raised():
    assert ch.leakage_figure({"leak0": FLOOR * 0.99}, "leak0") == FLOOR


def test_negative_just_inside_the_residue_is_raised():
    assert ch.leakage_figure({"leak0": -FLOOR * 0.99}, "leak0") == FLOOR


def test_negative_just_past_the_residue_fails():
    with pytest.raises(ch.CharacterizeError, match="leak0"):
        ch.leakage_figure({"leak0": -FLOOR * 1.01}, "leak0")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_garbled_measure_fails(value):
    with pytest.raises(ch.CharacterizeError, match="leak0"):
        ch.leakage_figure({"leak0": value}, "leak0")


def test_missing_measure_fails():
    print("tie with no leak0")
    with pytest.raises(ch.CharacterizeError, match="no leakage measure leak0"):
        ch.tables(tie(), TT, {})


def test_missing_cell_results_fail():
    with pytest.raises(ch.CharacterizeError, match="ep12_tie"):
        ch.liberty(TT, [tie()], {})


@pytest.mark.parametrize("order", [(3e-3, 0.0), (0.0, 3e-3)])
def test_mean_and_states_of_an_inverter(order):
    # One state leaks, the other reads zero, in both orders
    print(f"inverter states {order}")
    cell = ch.model("ep12_inv_1", ["A", "Y", "VDD", "VSS"],
                    {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                    {"Y": "!A"}, 3.7536)
    results = {"leak0": order[0], "leak1": order[1],
               "qrise_c0s0": -2e-15 * TT.vdd, "qfall_c0s0": 2e-15 * TT.vdd}
    for point in range(len(ch.SLEWS) * len(ch.LOADS)):
        tag = f"a0s0p{point}"
        results.update({f"drise_{tag}": 5e-11, f"dfall_{tag}": 3e-11, f"srise_{tag}": 4e-11,
                        f"sfall_{tag}": 2e-11, f"qa_{tag}": -1e-15, f"qb_{tag}": -2e-15,
                            f"ya_{tag}": TT.vdd, f"yb_{tag}": 0.0, f"yc_{tag}": TT.vdd})
    mean, states = written_leakage(cell, results)
    assert states == [pytest.approx(max(value, FLOOR)) for value in order]
    assert mean == pytest.approx((3e-3 + FLOOR) / 2)
