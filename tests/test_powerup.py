# Tie power-up bench: its limits, its parser and a missing netlist

import pytest

from epstick import powerup, spice

VDD = 1.6
GOOD_RAMP = {"lo_peak": 0.13, "lo_end": 0.0, "hi_end": 1.6, "hold_end": 1.45}
GOOD_OP = {"v(lo)": 0.0, "v(hi)": 1.6}


def test_good_levels_pass():
    assert powerup.judge(GOOD_RAMP, GOOD_OP, VDD) == []


@pytest.mark.parametrize("key, value, words", [
    ("lo_end", 0.161, "LO settles"),
    ("hi_end", 1.439, "HI settles"),
    ("lo_peak", 0.401, "LO peaks"),
])
def test_just_past_a_limit_fails(key, value, words):
    problems = powerup.judge(dict(GOOD_RAMP, **{key: value}), dict(GOOD_OP, **{
        "v(lo)": GOOD_RAMP["lo_end"] if key != "lo_end" else value,
        "v(hi)": GOOD_RAMP["hi_end"] if key != "hi_end" else value}), VDD)
    assert any(words in problem for problem in problems)


@pytest.mark.parametrize("key, value", [("lo_end", 0.159), ("hi_end", 1.441), ("lo_peak", 0.399)])
def test_just_inside_a_limit_passes(key, value):
    ramp = dict(GOOD_RAMP, **{key: value})
    settled = {"v(lo)": ramp["lo_end"], "v(hi)": ramp["hi_end"]}
    assert powerup.judge(ramp, settled, VDD) == []


@pytest.mark.parametrize("ramp_hi, op_hi", [(1.6, 1.4), (1.4, 1.6)])
def test_ramp_and_operating_point_must_agree_both_ways(ramp_hi, op_hi):
    ramp = dict(GOOD_RAMP, hi_end=ramp_hi)
    problems = powerup.judge(ramp, dict(GOOD_OP, **{"v(hi)": op_hi}), 2.0)
    assert any("operating point" in problem for problem in problems)


def test_swapped_outputs_fail():
    ramp = dict(GOOD_RAMP, lo_end=1.6, hi_end=0.0)
    settled = {"v(lo)": 1.6, "v(hi)": 0.0}
    assert len(powerup.judge(ramp, settled, VDD)) >= 2


def test_parser_needs_every_value():
    log = "lo_peak = 1.2e-01 at= 4.4e-07\nlo_end = 3.7e-09\n"
    assert spice.parse(log, ["lo_peak", "lo_end"]) == {"lo_peak": 0.12, "lo_end": 3.7e-09}
    with pytest.raises(spice.SpiceError, match="printed no hi_end"):
        spice.parse(log, ["lo_peak", "hi_end"])
    with pytest.raises(spice.SpiceError, match="measure failed"):
        spice.parse("hi_end = failed\n", ["hi_end"])
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse("hi_end = 1\nhi_end = 2\n", ["hi_end"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        powerup.measure(tmp_path / "none.spice", spice.CORNERS["ss_100C_1v60"], tmp_path)


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="unknown process"):
        spice.model_lines(spice.Corner("nokit", "xx", 1.8, 25))
