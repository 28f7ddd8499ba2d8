# Datasheet guards: the bench against the kit's tables and the inverter against a hand calculation

import pytest

from epstick import datasheet

ARC = ("A", "Y")
KIT = {ARC: (0.0566, 0.0411)}


def test_bench_near_the_kit_table_passes():
    assert datasheet.compare_kit({ARC: (0.0675, 0.0397)}, KIT, "kit_inv") == []


@pytest.mark.parametrize("bench, words", [
    ((0.0566 * 1.34, 0.0411), "rise"),          # just past four thirds
    ((0.0566, 0.0411 * 0.74), "fall"),          # just past three quarters
    ((0.0566 * 2, 0.0411), "rise"),             # a factor of two
    ((0.0411, 0.0566), "exchanged"),            # rise and fall swapped
])
def test_bench_off_the_kit_table_fails(bench, words):
    problems = datasheet.compare_kit({ARC: bench}, KIT, "kit_inv")
    assert any(words in text for _, text in problems), problems


def test_swap_is_caught_in_both_orders():
    kit = {ARC: (0.0411, 0.0566)}
    assert datasheet.compare_kit({ARC: (0.0411, 0.0566)}, kit, "kit") == []
    assert any("exchanged" in text for _, text in datasheet.compare_kit({ARC: (0.0566, 0.0411)}, kit, "kit"))


def test_missing_bench_arc_fails():
    assert datasheet.compare_kit({}, KIT, "kit_inv")


def test_hand_calculation_of_the_inverter():
    # eps_ox / tox * W * L with tox = 4.148 nm from the kit's tt parameters
    hand = datasheet.hand_input_capacitance([0.65, 1.00], 0.15)
    assert hand == pytest.approx(3.9 * 8.854e-12 / 4.148e-9 * 1.65 * 0.15 * 1e3, rel=1e-6)
    assert datasheet.compare_hand(1.2 * hand, hand) == []


@pytest.mark.parametrize("ratio", [0.99, 1.51, 2.0, 0.5])
def test_inverter_capacitance_off_the_hand_value_fails(ratio):
    hand = 2.06
    assert datasheet.compare_hand(ratio * hand, hand)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run signoff extract"):
        datasheet.netlist_ports(tmp_path / "none.spice", "sky130_fd_sc_hd__inv_1")


def test_listed_miss_does_not_fail_and_a_stale_row_does():
    problems = datasheet.compare_kit({ARC: (0.0566 * 1.4, 0.0411)}, KIT, "kit_nor")
    assert [key for key, _ in problems] == ["kit_nor/A-Y/rise"]
    failures, misses = datasheet.judge(problems, {"kit_nor/A-Y/rise"})
    assert failures == [] and len(misses) == 1
    failures, _ = datasheet.judge(problems, set())
    assert len(failures) == 1
    failures, _ = datasheet.judge([], {"kit_nor/A-Y/rise"})
    assert failures and "remove" in failures[0]
