# Second simulation: limits, Liberty reading, ngspice output and the setup search

import ast
import subprocess
from pathlib import Path

import pytest

from epstick import liberty
from epstick import second as sd

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "second"
SMALL = (CASES / "small.lib").read_text()
GATE_LOG = (CASES / "a21oi_ngspice.txt").read_text()
REFERENCE = {"q": 415.1e-12, "q_n": 589.8e-12}
VDD = 1.8


def figure(measured, listed, share, floor=0.0, swapped=1.0):
    return sd.Figure("test", measured, listed, swapped, "ns", share, floor)


# Agreement limits

@pytest.mark.parametrize("share", [sd.DELAY_SHARE, sd.ENERGY_SHARE])
@pytest.mark.parametrize("sign", [1, -1])
def test_share_just_inside_and_just_past(share, sign):
    listed = 0.1
    assert figure(listed * (1 + sign * share * 0.99), listed, share).agrees()
    assert not figure(listed * (1 + sign * share * 1.01), listed, share).agrees()


@pytest.mark.parametrize("sign", [1, -1])
def test_setup_floor_just_inside_and_just_past(sign):
    # Near zero the 3 ps floor sets the limit
    listed = -0.009
    assert figure(listed + sign * 0.00299, listed, sd.SETUP_SHARE, sd.SETUP_FLOOR).agrees()
    assert not figure(listed + sign * 0.00301, listed, sd.SETUP_SHARE, sd.SETUP_FLOOR).agrees()


def test_setup_share_above_the_floor():
    # At 824 ps the 3% share, 24.7 ps, sets the limit
    listed = 0.824
    assert figure(listed + 0.0247, listed, sd.SETUP_SHARE, sd.SETUP_FLOOR).agrees()
    assert not figure(listed + 0.0248, listed, sd.SETUP_SHARE, sd.SETUP_FLOOR).agrees()


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(factor):
    for listed, share, floor in ((0.100031, sd.DELAY_SHARE, 0.0),
                                 (0.0136703, sd.ENERGY_SHARE, 0.0),
                                 (-0.009, sd.SETUP_SHARE, sd.SETUP_FLOOR)):
        assert not figure(listed * factor, listed, share, floor).agrees()


# Swapped edges

def gate_values():
    values, failed = sd.parse(GATE_LOG, sd.COMBINATIONAL_NAMES, "log")
    assert not failed
    return values


def listed_gate():
    timing = sd.group_of(SMALL, "ep12_a21oi_1", "Y", "timing", "A1")
    power = sd.group_of(SMALL, "ep12_a21oi_1", "Y", "internal_power", "A1")
    listed = {name: sd.table_entry(timing, name, 0.053, 0.0095, "test")
              for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition")}
    listed.update({name: sd.table_entry(power, name, 0.053, 0.0095, "test")
                   for name in ("fall_power", "rise_power")})
    return listed


def test_recorded_run_agrees_and_tells_its_edges_apart():
    figures = sd.combinational_figures("a21oi", gate_values(), listed_gate())
    assert [figure.name.split()[-1] for figure in figures] == [
        "cell_fall", "fall_transition", "fall_power", "cell_rise", "rise_transition",
        "rise_power"]
    assert all(figure.agrees() and figure.swap_caught() for figure in figures)


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"),
                                  ("rise_transition", "fall_transition"),
                                  ("rise_power", "fall_power")])
def test_swapped_edge_is_caught(pair):
    values = gate_values()
    first, other = pair
    values[first], values[other] = values[other], values[first]
    figures = {figure.name.split()[-1]: figure
               for figure in sd.combinational_figures("a21oi", values, listed_gate())}
    assert not figures[first].agrees() and not figures[other].agrees()


def test_edges_too_close_to_tell_apart_are_reported():
    close = figure(0.1, 0.1, sd.DELAY_SHARE, swapped=0.101)
    assert close.agrees() and not close.swap_caught()
    assert "OTHER EDGE WITHIN LIMIT" in sd.report_lines([close])[1]


# Liberty reading

def test_entries_at_the_point():
    assert listed_gate()["cell_fall"] == pytest.approx(0.100031)
    assert listed_gate()["rise_power"] == pytest.approx(0.01367028)
    setup = sd.group_of(SMALL, "ep12_dfbbp_1", "D", "timing", "CLK", "setup_rising")
    assert sd.table_entry(setup, "rise_constraint", 0.01, 0.01, "test") == -0.009
    assert sd.table_entry(setup, "fall_constraint", 0.01, 0.122, "test") == 0.103


def test_missing_liberty_table_fails():
    text = SMALL.replace("cell_fall (", "cell_fall_gone (")
    timing = sd.group_of(text, "ep12_a21oi_1", "Y", "timing", "A1")
    with pytest.raises(liberty.LibertyError, match="no cell_fall table"):
        sd.table_entry(timing, "cell_fall", 0.053, 0.0095, "test")


def test_missing_setup_group_fails():
    text = SMALL.replace("setup_rising", "recovery_rising")
    with pytest.raises(liberty.LibertyError, match="0 timing groups setup_rising"):
        sd.group_of(text, "ep12_dfbbp_1", "D", "timing", "CLK", "setup_rising")


def test_point_off_the_axes_fails():
    timing = sd.group_of(SMALL, "ep12_a21oi_1", "Y", "timing", "A1")
    with pytest.raises(liberty.LibertyError, match="index_2 holds no 0.0254"):
        sd.table_entry(timing, "cell_fall", 0.053, 0.0254, "test")


def test_garbled_table_fails():
    text = SMALL.replace('"0.0668211000, 0.1000310000"', '"0.0668211000, 0.10x0310000"')
    timing = sd.group_of(text, "ep12_a21oi_1", "Y", "timing", "A1")
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        sd.table_entry(timing, "cell_fall", 0.053, 0.0095, "test")


@pytest.mark.parametrize("vdd, temperature", [(1.6, 25), (1.8, 100)])
def test_other_corner_fails(vdd, temperature):
    sd.check_corner(SMALL, 1.8, 25, "deck")
    with pytest.raises(sd.SecondError, match="but the Liberty is at 1.8 V, 25 C"):
        sd.check_corner(SMALL, vdd, temperature, "deck")


def test_decks_points_are_in_the_committed_liberty():
    text = (ROOT / "lib" / "ep12__tt_025C_1v80.lib").read_text()
    gate = sd.deck_params(sd.read_deck(CASES / sd.COMBINATIONAL_DECK), ("slew", "load"), "gate")
    timing = sd.group_of(text, "ep12_a21oi_1", "Y", "timing", "A1")
    power = sd.group_of(text, "ep12_a21oi_1", "Y", "internal_power", "A1")
    for group, name in ((timing, "cell_fall"), (power, "rise_power")):
        sd.table_entry(group, name, gate["slew"] * 1e9, gate["load"] * 1e12, "gate")
    setup = sd.deck_params(sd.read_deck(CASES / sd.SETUP_DECK), ("d_slew", "clk_slew"), "setup")
    group = sd.group_of(text, "ep12_dfbbp_1", "D", "timing", "CLK", "setup_rising")
    sd.table_entry(group, "rise_constraint", setup["d_slew"] * 1e9, setup["clk_slew"] * 1e9,
                   "setup")


# Decks

def test_missing_deck_fails(tmp_path):
    with pytest.raises(sd.SecondError, match="no such deck"):
        sd.read_deck(tmp_path / "none.sp")


def test_deck_without_title_fails(tmp_path):
    path = tmp_path / "bare.sp"
    path.write_text(".lib <combined>/sky130.lib.spice tt\n.end\n")
    with pytest.raises(sd.SecondError, match="title"):
        sd.read_deck(path)


def test_decks_read_their_points():
    gate = sd.deck_params(sd.read_deck(CASES / sd.COMBINATIONAL_DECK), ("vdd", "slew", "load"),
                          "gate")
    assert gate == pytest.approx({"vdd": 1.8, "slew": 53e-12, "load": 9.5e-15})
    deck = sd.read_deck(CASES / sd.SETUP_DECK)
    assert sd.deck_params(deck, ("d_slew", "clk_slew", "load"), "setup") == pytest.approx(
        {"d_slew": 10e-12, "clk_slew": 10e-12, "load": 0.5e-15})
    assert sd.deck_temperature(deck, "setup") == 25


def test_fill_needs_every_marker_and_leaves_none():
    text = "* title\n.lib <combined>/sky130.lib.spice tt\n.include <netlist>\n"
    assert "<" not in sd.fill(text, {"combined": "/kit", "netlist": "/cell.spice"}, "deck")
    with pytest.raises(sd.SecondError, match="no <offset> to fill"):
        sd.fill(text, {"combined": "/kit", "netlist": "/cell.spice", "offset": "1p"}, "deck")
    with pytest.raises(sd.SecondError, match="<netlist> left unfilled"):
        sd.fill(text, {"combined": "/kit"}, "deck")


@pytest.mark.parametrize("text, value", [("53p", 53e-12), ("9.5f", 9.5e-15), ("1.8", 1.8),
                                         ("2.581n", 2.581e-9), ("1e-3", 1e-3), ("2MEG", 2e6)])
def test_spice_numbers(text, value):
    assert sd.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["5x", "p", "1.8v", ""])
def test_garbled_spice_number_fails(text):
    with pytest.raises(sd.SecondError, match="not a SPICE number"):
        sd.spice_number(text)


def test_missing_param_fails():
    with pytest.raises(sd.SecondError, match="no .param load"):
        sd.deck_params("* t\n.param vdd=1.8 slew=53p\n", ("vdd", "slew", "load"), "deck")


def test_kit_outside_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sd.SecondError, match="no sky130.lib.spice"):
        sd.combined_models()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sd.SecondError, match="PDK_ROOT is not set"):
        sd.combined_models()


# ngspice output

def test_recorded_gate_log_reads():
    values = gate_values()
    assert values["cell_fall"] == pytest.approx(1.000306e-10)
    assert values["rise_power"] == pytest.approx(1.36761e-02)


def test_failed_meas_line_fails_the_gate(monkeypatch):
    log = GATE_LOG.replace(
        "cell_rise           =  2.475571e-10 targ=  3.061057e-09 trig=  2.813500e-09",
        "Error: measure  cell_rise  trig(TARG) : out of interval\n"
        " .meas tran cell_rise trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1 failed!")
    monkeypatch.setattr(sd, "run", lambda *args: sd.parse(log, sd.COMBINATIONAL_NAMES, "log"))
    bench = sd.GateBench("a21oi", "deck", listed_gate())
    with pytest.raises(sd.SecondError, match="measure cell_rise failed"):
        sd.run_gate(bench, "work")


@pytest.mark.parametrize("old, new, words", [
    ("=  1.000306e-10", "=  garbled", "cannot read"),
    ("=  1.000306e-10", "=  nan", "cell_fall is nan"),
    ("rise_power          =  1.36761e-02", "", "printed no rise_power"),
    ("fall_power          =  2.04819e-03", "fall_power = 1\nfall_power = 2", "printed twice"),
    ("Doing analysis", "Error: unknown subckt: xdut\nDoing analysis", "unknown subckt"),
    ("cell_fall           =", "Error: measure  other  trig(TARG) : out of interval\ncell_fall =",
     "other failed, and it is no figure"),
])
def test_broken_gate_log_fails(old, new, words):
    assert old in GATE_LOG
    with pytest.raises(sd.SecondError, match=words):
        sd.parse(GATE_LOG.replace(old, new, 1), sd.COMBINATIONAL_NAMES, "log")


def test_run_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sd.shutil, "which", lambda name: None)
    with pytest.raises(sd.SecondError, match="ngspice is not on PATH"):
        sd.run("* deck\n.end\n", tmp_path, sd.COMBINATIONAL_NAMES)


def test_run_that_times_out_or_exits_badly_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sd.shutil, "which", lambda name: "/bin/ngspice")

    def late(*args, **kwargs):
        raise subprocess.TimeoutExpired("ngspice", sd.RUN_TIMEOUT)

    monkeypatch.setattr(sd.subprocess, "run", late)
    with pytest.raises(sd.SecondError, match="did not finish"):
        sd.run("* deck\n.end\n", tmp_path / "late", sd.COMBINATIONAL_NAMES)

    def broken(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, GATE_LOG, "")

    monkeypatch.setattr(sd.subprocess, "run", broken)
    with pytest.raises(sd.SecondError, match="exited with 1"):
        sd.run("* deck\n.end\n", tmp_path / "broken", sd.COMBINATIONAL_NAMES)
    assert (tmp_path / "broken" / ".spiceinit").read_text().startswith("set num_threads=1")


# Captures

def capture(name="setup_passes_ngspice.txt", **changes):
    values, failed = sd.parse((CASES / name).read_text(), sd.SETUP_NAMES, name)
    values.update(changes)
    return sd.Capture(0, values, failed)


def test_recorded_captures_pass_and_fail():
    assert sd.passes(capture(), REFERENCE, VDD)
    assert not sd.passes(capture("setup_fails_ngspice.txt"), REFERENCE, VDD)


@pytest.mark.parametrize("output", ["q", "q_n"])
def test_push_out_just_inside_and_just_past(output):
    limit = sd.PUSH_OUT * REFERENCE[output]
    assert sd.passes(capture(**{f"{output}_delay": limit * 0.999}), REFERENCE, VDD)
    assert not sd.passes(capture(**{f"{output}_delay": limit * 1.001}), REFERENCE, VDD)


@pytest.mark.parametrize("output, inside, past", [("q", 1.621, 1.619), ("q_n", 0.179, 0.181)])
def test_end_level_just_inside_and_just_past(output, inside, past):
    assert sd.passes(capture(**{f"{output}_end": inside}), REFERENCE, VDD)
    assert not sd.passes(capture(**{f"{output}_end": past}), REFERENCE, VDD)


def test_settled_capture_without_a_delay_fails():
    broken = capture(q_end=1.8, q_n_end=0.0)
    broken.failed = {"q_delay"}
    with pytest.raises(sd.SecondError, match="q_delay failed"):
        sd.passes(broken, REFERENCE, VDD)


def test_flop_that_held_the_wrong_value_fails():
    sd.check_stored(capture(), VDD, "run")
    with pytest.raises(sd.SecondError, match="did not hold 0"):
        sd.check_stored(capture(q_before=1.8, q_n_before=0.0), VDD, "run")


def test_unreached_reference_fails(tmp_path):
    bench = sd.SetupBench("", "", tmp_path, VDD)
    with pytest.raises(sd.SecondError, match="not captured"):
        bench.take_reference(capture("setup_fails_ngspice.txt"))


@pytest.mark.parametrize("offset", [sd.LOWEST_OFFSET - 1, sd.HIGHEST_OFFSET + 1])
def test_offset_just_past_the_deck_fails(tmp_path, offset, monkeypatch):
    monkeypatch.setattr(sd, "run", lambda *args: pytest.fail("ran ngspice"))
    bench = sd.SetupBench("", "", tmp_path, VDD)
    with pytest.raises(sd.SecondError, match="outside"):
        bench.judge(offset)


# Setup search

def judge_at(least, seen):
    def judge(offset):
        seen.append(offset)
        return offset >= least
    return judge


@pytest.mark.parametrize("least", [-9, -100, 100, 0, 1, 250, -430])
def test_search_finds_the_least_pass(least):
    seen = []
    assert sd.search(judge_at(least, seen)) == least
    print(f"least {least} ps after {len(seen)} runs")
    assert len(seen) <= 12


def test_search_uses_verdicts_it_is_given():
    seen = []
    assert sd.search(judge_at(-9, seen), (-100, 100), (False, True)) == -9
    assert -100 not in seen and 100 not in seen and len(seen) <= 8


def test_search_past_the_bounds_fails(tmp_path, monkeypatch):
    # A flop that never passes widens the window until the deck's bound stops it
    bench = sd.SetupBench("", "", tmp_path, VDD)
    bench.reference = REFERENCE
    monkeypatch.setattr(bench, "capture",
                        lambda offset, folder: capture("setup_fails_ngspice.txt"))
    with pytest.raises(sd.SecondError, match="outside"):
        sd.search(bench.judge, (-100, 100), (False, False))


# Command

def test_missing_liberty_file_fails(tmp_path, capsys):
    assert sd.main(["--lib", str(tmp_path / "none.lib"), "--work", str(tmp_path)]) == 1
    assert "no Liberty file" in capsys.readouterr().err


def test_missing_table_fails_before_any_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sd, "run", lambda *args: pytest.fail("ran ngspice"))
    lib = tmp_path / "small.lib"
    lib.write_text(SMALL.replace("fall_power (", "fall_power_gone ("))
    assert sd.main(["--lib", str(lib), "--work", str(tmp_path)]) == 1
    assert "no fall_power table" in capsys.readouterr().err


def test_missing_netlist_fails_before_any_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sd, "run", lambda *args: pytest.fail("ran ngspice"))
    lib = tmp_path / "small.lib"
    lib.write_text(SMALL)
    assert sd.main(["--lib", str(lib), "--extracted", str(tmp_path), "--work",
                    str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_shares_no_code_with_the_characterisers():
    tree = ast.parse((ROOT / "epstick" / "second.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "epstick":
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("epstick."):
            names.add(node.module.split(".", 1)[1])
    assert names == {"liberty"}
