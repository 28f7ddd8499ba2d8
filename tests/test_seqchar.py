# Flip-flop characteriser: model, bisection, criterion, results and Liberty

import math
import re
import shutil
import subprocess
import sys

import pytest

from epstick import build, liberty, netlist, spice
from epstick import characterize as ch
from epstick import seqchar as sc

TT = spice.CORNERS["tt_025C_1v80"]
CASES = ch.ROOT / "tests" / "cases" / "seqchar"
SCHEMATIC = ch.ROOT / "cells" / "ep12_dfbbp_1.spice"
PORTS = ["D", "CLK", "SET_B", "RESET_B", "Q", "Q_N", "VDD", "VSS", "VPB", "VNB"]
DIRECTIONS = dict.fromkeys(PORTS[:4], "INPUT") | dict.fromkeys(PORTS[4:6], "OUTPUT") | dict.fromkeys(
    PORTS[6:], "INOUT")
FLIPFLOP = {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B", "preset": "!SET_B",
            "clear_preset_var1": "L", "clear_preset_var2": "L"}
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}


SCAN_PORTS = ["D", "SCD", "SCE", "CLK", "SET_B", "RESET_B", "Q", "Q_N", "VDD", "VSS", "VPB",
              "VNB"]
SCAN_DIRECTIONS = dict.fromkeys(SCAN_PORTS[:6], "INPUT") | dict.fromkeys(
    SCAN_PORTS[6:8], "OUTPUT") | dict.fromkeys(SCAN_PORTS[8:], "INOUT")
SCAN_FLIPFLOP = dict(FLIPFLOP, next_state="(D&!SCE)|(SCD&SCE)")


def flop(**changes):
    flipflop = dict(FLIPFLOP, **changes)
    return sc.flop_model("ep12_dfbbp_1", PORTS, DIRECTIONS, FUNCTION, flipflop, 48.7968)


def scan_flop(function=FUNCTION, **changes):
    flipflop = dict(SCAN_FLIPFLOP, **changes)
    return sc.flop_model("ep12_sdfbbp_1", SCAN_PORTS, SCAN_DIRECTIONS, function, flipflop,
                         58.2080)


@pytest.fixture(scope="module")
def scan_schematic(tmp_path_factory):
    # The scan flip-flop's schematic as epstick.netlist writes it
    source = build.CellSource(ch.ROOT / "cells" / "ep12_sdfbbp_1.py")
    path = tmp_path_factory.mktemp("sdfbbp") / "ep12_sdfbbp_1.spice"
    path.write_text(netlist.write(source.module))
    return path


# Model of the source

def test_source_gives_the_flop():
    source = build.CellSource(ch.ROOT / "cells" / "ep12_dfbbp_1.py")
    cell = sc.model_of(source, 48.7968)
    print(f"{cell.name}: clock {cell.clock}, data {cell.data}, both asserted {cell.both}")
    assert (cell.clock, cell.data) == ("CLK", "D")
    assert (cell.clear.pin, cell.clear.active) == ("RESET_B", 0)
    assert (cell.preset.pin, cell.preset.active) == ("SET_B", 0)
    assert cell.both == (0, 0)


@pytest.mark.parametrize("key, value, words", [
    ("clocked_on", "!CLK", "falling edge"),
    ("next_state", "D&CLK", "single input"),
    ("next_state", "!D", "inverted"),
    ("next_state", "CLK", "the clock, clear or preset"),
    ("clear", "!NOPIN", "single input"),
])
def test_unsupported_flipflop_fails(key, value, words):
    with pytest.raises(sc.FlopError, match=words):
        flop(**{key: value})


def test_scan_source_gives_the_multiplexer():
    source = build.CellSource(ch.ROOT / "cells" / "ep12_sdfbbp_1.py")
    cell = sc.model_of(source, 58.2080)
    print(f"{cell.name}: data {cell.data}, scan in {cell.scan_in}, enable {cell.scan_enable}")
    assert (cell.data, cell.scan_in, cell.scan_enable) == ("D", "SCD", "SCE")
    assert cell.captures == ["D", "SCD", "SCE"]


@pytest.mark.parametrize("next_state, reading", [
    ("(D&!SCE)|(SCD&SCE)", ("D", "SCD", "SCE")),
    ("(SCE&SCD) | (!SCE&D)", ("D", "SCD", "SCE")),
    ("(SCD&!SCE)|(D&SCE)", ("SCD", "D", "SCE")),
    ("(D&SCE)|(SCD&!SCE)", ("SCD", "D", "SCE")),
])
def test_multiplexer_read_in_any_order(next_state, reading):
    cell = scan_flop(next_state=next_state)
    assert (cell.data, cell.scan_in, cell.scan_enable) == reading


@pytest.mark.parametrize("next_state, words", [
    ("(D&!SCE)|(SCD&", "cannot be read"),
    ("", "cannot be read"),
    (None, "cannot be read"),
    ("(D&SCE)|(SCD&SCE)", "neither a single input nor a scan multiplexer"),
    ("(D&!SCE)|(!SCD&SCE)", "neither a single input nor a scan multiplexer"),
    ("D^SCD^SCE", "neither a single input nor a scan multiplexer"),
    ("(D&!SCE)|(NOPIN&SCE)", "NOPIN, which is no input"),
    ("(D&!CLK)|(SCD&CLK)", "the clock, clear or preset"),
    ("D", "SCD, SCE are neither clock, data"),
])
def test_unreadable_next_state_fails(next_state, words):
    flipflop = dict(SCAN_FLIPFLOP, next_state=next_state)
    if next_state is None:
        del flipflop["next_state"]
    with pytest.raises(sc.FlopError, match=re.escape(words)):
        sc.flop_model("ep12_sdfbbp_1", SCAN_PORTS, SCAN_DIRECTIONS, FUNCTION, flipflop, 58.2080)


def test_scan_output_that_shows_no_state_fails():
    with pytest.raises(sc.FlopError, match="cannot end a scan chain"):
        scan_flop(function={"Q": "IQ", "Q_N": "IQ&IQN"})


def test_states_follow_liberty():
    cell = flop()
    released = {"D": 1, "CLK": 0, "SET_B": 1, "RESET_B": 1}
    assert cell.shown(released, 0) == {"Q": 0, "Q_N": 1}
    assert cell.step(released, 0, "CLK", 1) == (dict(released, CLK=1), 1)
    assert cell.shown(dict(released, SET_B=0, RESET_B=0), 1) == {"Q": 0, "Q_N": 0}
    assert cell.step(dict(released, RESET_B=0), 0, "CLK", 1)[1] == 0


def test_races_start_where_the_late_order_loses():
    items = sc.races(flop())
    found = {(item.kind, item.pin, item.edge, item.start["D"], item.stored): item for item in items}
    print(f"{len(items)} races")
    setup = found["setup", "D", 1, 0, 0]
    assert setup.events == (("D", 1), ("CLK", 1)) and setup.expect == {"Q": 1, "Q_N": 0}
    hold = found["hold", "D", 1, 0, 1]
    assert hold.events == (("CLK", 1), ("D", 1)) and hold.expect == {"Q": 0, "Q_N": 1}
    removal = found["removal", "RESET_B", 1, 1, 0]
    assert removal.timed is None and removal.expect == {"Q": 0, "Q_N": 1}
    pulses = [item for item in items if item.kind == "pulse" and item.pin == "SET_B"]
    assert len(pulses) == 4 and len(items) == 20


def test_scan_races_let_the_pin_under_test_decide():
    cell = scan_flop()
    items = [item for item in sc.races(cell) if item.kind in ("setup", "hold")]
    for item in items:
        print(f"{item.kind} {item.pin} {sc.EDGE_NAMES[item.edge]}: "
              f"{sc.when_text(cell, item.start)}, stored {item.stored} -> {item.expect}")
    found = {}
    for item in items:
        others = {pin: item.start[pin] for pin in cell.captures if pin != item.pin}
        found.setdefault((item.kind, item.pin, item.edge), []).append(others)
    for kind in ("setup", "hold"):
        for edge in (1, 0):
            assert found[kind, "D", edge] == [{"SCD": 0, "SCE": 0}]
            assert found[kind, "SCD", edge] == [{"D": 0, "SCE": 1}]
            assert found[kind, "SCE", edge] == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    assert len(items) == 16

    # The captured value moves with the pin's edge, away from the stored one
    for item in items:
        before = cell.captured(item.start)
        after = cell.captured(dict(item.start, **{item.pin: item.edge}))
        assert before != after
        assert item.stored == (before if item.kind == "setup" else after)
        assert item.expect["Q"] == (after if item.kind == "setup" else before)


def test_scan_races_of_one_table_follow_each_other():
    tables = [(item.kind, item.pin, item.edge) for item in sc.races(scan_flop())]
    runs = [table for index, table in enumerate(tables) if index == 0 or table != tables[index - 1]]
    assert len(runs) == len(set(runs))


def chained(cell):
    # Whether each race starts from the one before it
    keys = [sc.chain_key(cell, item) for item in sc.races(cell)]
    return [index > 0 and key == keys[index - 1] for index, key in enumerate(keys)]


def test_plain_flop_chains_only_within_a_table():
    items = sc.races(flop())
    tables = [(item.kind, item.pin, item.edge) for item in items]
    assert chained(flop()) == [index > 0 and table == tables[index - 1]
                               for index, table in enumerate(tables)]


def test_scan_input_starts_from_the_data_pin_and_the_enable_afresh():
    cell = scan_flop()
    items = sc.races(cell)
    for item, follows in zip(items, chained(cell)):
        if item.kind in ("setup", "hold"):
            print(f"{item.kind} {item.pin} {sc.EDGE_NAMES[item.edge]}: "
                  f"{'from the one before' if follows else 'afresh'}")
            assert follows == (item.pin == "SCD")


def test_scan_benches_outside_the_multiplexer_are_the_plain_ones():
    cell = scan_flop()
    plain = [item for item in sc.races(cell) if item.kind not in ("setup", "hold")]
    reference = [item for item in sc.races(flop()) if item.kind not in ("setup", "hold")]
    assert [(item.kind, item.pin, item.edge, item.stored, item.events) for item in plain] == [
        (item.kind, item.pin, item.edge, item.stored, item.events) for item in reference]
    assert all(item.start["SCE"] == 0 and item.start["SCD"] == 0 for item in plain)
    assert len(sc.launches(cell)) == len(sc.launches(flop())) == 10


def test_scan_leakage_and_clock_power_states():
    cell = scan_flop()
    leakage = sc.leakage_states(cell)
    assert len(leakage) == 40
    assert len({(tuple(levels.items()), stored) for levels, stored in leakage}) == 40
    assert all(levels["SCD" if levels["SCE"] == 0 else "D"] == 0 for levels, _ in leakage)
    released = [(levels["SCE"], levels["SCD" if levels["SCE"] else "D"], levels["CLK"], stored)
                for levels, stored in leakage if levels["SET_B"] and levels["RESET_B"]]
    assert len(set(released)) == len(released) == 16
    power = sc.clock_power_states(cell)
    texts = [sc.when_text(cell, levels) for levels, _ in power]
    print(texts)
    assert texts == ["!D&!SCD&!SCE&!CLK&SET_B&RESET_B", "D&!SCD&!SCE&!CLK&SET_B&RESET_B",
                     "!D&!SCD&SCE&!CLK&SET_B&RESET_B", "!D&SCD&SCE&!CLK&SET_B&RESET_B"]
    assert all(cell.captured(levels) == stored for levels, stored in power)


def test_scan_capacitance_benches_where_each_pin_decides():
    cell = scan_flop()
    for pin, levels, stored in sc.capacitance_states(cell):
        if pin in cell.captures:
            moved = cell.captured(dict(levels, **{pin: 1 - levels[pin]}))
            assert moved != cell.captured(levels), pin


def test_launches_cover_every_clock_and_data_level():
    items = sc.launches(flop())
    preset = [item for item in items if item.pin == "SET_B"]
    assert len(preset) == 4
    assert {(item.start["CLK"], item.start["D"]) for item in preset} == {(0, 0), (0, 1), (1, 0),
                                                                         (1, 1)}
    assert all(item.switching == {"Q": 1, "Q_N": 0} for item in preset)


def test_leakage_states_hold_both_stored_values():
    states = sc.leakage_states(flop())
    released = [stored for levels, stored in states if levels["SET_B"] and levels["RESET_B"]]
    assert sorted(released) == [0] * 4 + [1] * 4
    assert len(states) == 20


@pytest.mark.parametrize("values", [[[0.2, 0.5], [0.3, 0.4]], [[0.3, 0.4], [0.2, 0.5]]])
def test_slowest_side_state_in_both_orders(values):
    assert sc.slowest_of(values) == [0.3, 0.5]


def test_slowest_of_nothing_fails():
    with pytest.raises(sc.FlopError):
        sc.slowest_of([])


# Control code run in ngspice on stand-in benches

def control_run(tmp_path, lines, names):
    text = "\n".join(["* control code alone", "r1 a 0 1", ".control", "set noaskquit", *lines,
                      "quit", ".endc", ".end"]) + "\n"
    return spice.run(text, tmp_path, names)


class StandIn(sc.FlopDeck):
    # Each transient passes from the threshold (s) up, with a margin of the
    # given form: none, a line, or a curve that bends like a push-out
    threshold = 0.0
    form = "none"

    def race_transient(self, item):
        threshold = f"{self.threshold:.12g}"
        self.lines += [f"let ok = x ge {threshold}", f"let gm = {sc.NO_MARGIN:g}"]
        if self.form == "line":
            self.lines.append(f"let gm = ({threshold} - x) / 20e-12")
        elif self.form == "curve":
            # No capture 29 ps below the threshold, and a log that flattens above it
            self.lines += [f"if x gt {threshold} - 29e-12",
                           f"  let gm = -ln(1 + (x - {threshold}) / 30e-12)", "end"]
        elif self.form == "pass side":
            # A margin on the passing side alone, as where the other value is captured
            self.lines += [f"if x ge {threshold}",
                           f"  let gm = -ln(1 + (x - {threshold}) / 30e-12)", "end"]
        self.lines.append("let ntran = ntran + 1")


def search(tmp_path, threshold, kind="setup", first=sc.FIRST_STEPS["near"], guess=0.0,
           form="none", slope=0.0):
    deck = StandIn(flop(), TT, SCHEMATIC)
    deck.threshold, deck.form = threshold, form
    item = next(item for item in sc.races(deck.cell) if item.kind == kind)
    deck.start()
    deck.lines.append(f"let guess = {guess:g}")
    deck.search(item, "k0p0", first)
    deck.expect("transients", "ntran")
    names = ["ntran", "x", "lo", "hi", "width", "look", "hiok", "grow", "flag", "steps", "busy",
             "next", "ok", "guess", "gm", "wstep", "glo", "ghi", "xp", "gp", "wide", "wider",
             "side", "dir", "nx", "jump", "cross", "lp", "hp", "glp", "ghp", "slope"]
    lines = [f"let {name} = 0" for name in names] + [f"let slope = {slope:g}"] + deck.lines
    values = control_run(tmp_path, lines, deck.expected)
    print(f"threshold {threshold * 1e12:g} ps, {form} margin: {values['k0p0'] * 1e12:g} ps, flag "
          f"{values['k0p0flag']:g}, {values['k0p0steps']:g} steps")
    return values


@pytest.mark.parametrize("form", ["none", "line", "curve", "pass side"])
@pytest.mark.parametrize("threshold", [37.3e-12, -63.2e-12, 1.4e-9, -2.2e-9])
def test_search_finds_the_least_pass(tmp_path, threshold, form):
    values = search(tmp_path, threshold, form=form)
    assert values["k0p0flag"] == sc.FOUND
    assert threshold <= values["k0p0"] <= threshold + sc.RESOLUTION * 1.001


@pytest.mark.parametrize("guess", [-20.1e-12, 20.1e-12])
def test_margins_close_the_window_sooner_than_halving(tmp_path, guess):
    # A guess 20 ps out takes eight transients by halving, and six or fewer on margins
    threshold = 20.4e-12
    halved = search(tmp_path / "none", threshold, guess=threshold + guess)
    assert halved["k0p0steps"] == 8
    for form in ("line", "curve"):
        values = search(tmp_path / form, threshold, guess=threshold + guess, form=form)
        assert values["k0p0flag"] == sc.FOUND
        assert threshold <= values["k0p0"] <= threshold + sc.RESOLUTION * 1.001
        assert values["k0p0steps"] <= 6


@pytest.mark.parametrize("guess", [-10.3e-12, 10.3e-12])
def test_first_step_follows_the_slope_of_the_point_before(tmp_path, guess):
    # The line margin falls by 1 every 20 ps; with that slope known, the first
    # step lands half a ps past the threshold and the window closes on the third
    threshold = 20.4e-12
    values = search(tmp_path / "known", threshold, guess=threshold + guess, form="line",
                    slope=-1 / 20e-12)
    assert values["k0p0flag"] == sc.FOUND
    assert threshold <= values["k0p0"] <= threshold + sc.RESOLUTION * 1.001
    assert values["k0p0steps"] <= 3
    unknown = search(tmp_path / "unknown", threshold, guess=threshold + guess, form="line")
    assert unknown["k0p0steps"] > 3


@pytest.mark.parametrize("slope", [1 / 20e-12, -1 / 0.01e-12, -1 / 2000e-12])
def test_wrong_slope_still_finds_the_least_pass(tmp_path, slope):
    # A rising slope is not followed; one far too steep or too shallow costs
    # at most two more transients than none
    threshold = 20.4e-12
    values = search(tmp_path / "given", threshold, guess=threshold - 10.3e-12, form="line",
                    slope=slope)
    unknown = search(tmp_path / "none", threshold, guess=threshold - 10.3e-12, form="line")
    assert values["k0p0flag"] == sc.FOUND
    assert threshold <= values["k0p0"] <= threshold + sc.RESOLUTION * 1.001
    assert values["k0p0steps"] <= unknown["k0p0steps"] + 2


@pytest.mark.parametrize("threshold, flag", [(-1.0, sc.NO_FAILURE), (1.0, sc.NO_PASS)])
def test_window_with_no_failure_or_no_pass_says_so(tmp_path, threshold, flag):
    values = search(tmp_path, threshold)
    assert values["k0p0flag"] == flag
    deck = sc.FlopDeck(flop(), TT, SCHEMATIC)
    item = sc.races(deck.cell)[0]
    values["r0j0ok"] = 1
    with pytest.raises(sc.FlopError, match=sc.FLAG_TEXT[flag]):
        sc.point_value(deck, values, 0, item, 0, 0)


def reach():
    # Furthest threshold below the guess that the widenings reach
    return sc.FIRST_STEPS["near"] * (2 ** sc.MOST_WIDENINGS - 1)


@pytest.mark.parametrize("beyond, flag", [(-2e-12, sc.FOUND), (2e-12, sc.NO_FAILURE)])
def test_widenings_stop_just_past_their_count(tmp_path, beyond, flag):
    values = search(tmp_path, -(reach() + beyond))
    assert values["k0p0flag"] == flag


@pytest.mark.parametrize("short, flag", [(0, sc.FOUND), (1, sc.TOO_MANY)])
def test_steps_stop_just_past_their_count(tmp_path, monkeypatch, short, flag):
    # Allow exactly the transients that the search takes, or one fewer
    needed = round(search(tmp_path / "free", 10.3e-12)["k0p0steps"])
    monkeypatch.setattr(sc, "MOST_STEPS", needed - short)
    values = search(tmp_path / "held", 10.3e-12)
    assert values["k0p0flag"] == flag


def test_pulse_of_no_width_fails_without_a_transient(tmp_path):
    values = search(tmp_path, -1e-12, kind="pulse", guess=0.0)
    assert values["k0p0flag"] == sc.FOUND
    assert 0 < values["k0p0"] <= sc.RESOLUTION * 1.001
    assert values["transients"] < values["k0p0steps"]


def judged(tmp_path, item, waves, refs=(100e-12, 100e-12), with_margin=False):
    # The criterion on stand-in outputs: PWL sources in place of Q and Q_N
    deck = sc.FlopDeck(flop(), TT, SCHEMATIC)
    deck.start()
    deck.judge(item)
    deck.expect("judged", "ok")
    deck.expect("margin", "gm")
    lines = ["let ok = 0", "let gm = 0", "let worst = 0", "let t1 = 0.5e-9", "let t2 = 1e-9",
             f"let refq = {refs[0]:g}",
             f"let refq_n = {refs[1]:g}", "let stop = 2e-9", "tran 1p 2n",
             "let tend = stop - 1e-12", *deck.lines]
    text = "\n".join(["* criterion alone", f"vq q 0 pwl({waves[0]})", f"vqn q_n 0 pwl({waves[1]})",
                      "rq q 0 1k", "rqn q_n 0 1k", ".control", "set noaskquit", *lines, "quit",
                      ".endc", ".end"]) + "\n"
    values = spice.run(text, tmp_path, ["judged", "margin"])
    return values["judged"] if not with_margin else (values["judged"], values["margin"])


def edge(start, end, cross, low=0.0, high=1.8, ramp=40e-12):
    # A straight edge from start to end level whose 50% point is at cross
    begin = cross - ramp / 2
    return f"0 {start} {begin:.6g} {start} {begin + ramp:.6g} {end} 9e-9 {end}"


CAPTURE = sc.Race("setup", "D", 1, {}, 0, (("D", 1), ("CLK", 1)), 1, {"Q": 1, "Q_N": 0})
STANDING = sc.Race("removal", "RESET_B", 1, {}, 0, (("CLK", 1), ("RESET_B", 1)), None,
                   {"Q": 0, "Q_N": 1})


@pytest.mark.parametrize("delay, passes", [(109.8e-12, 1), (110.2e-12, 0)])
def test_push_out_just_inside_and_just_outside(tmp_path, delay, passes):
    waves = (edge(0, 1.8, 1e-9 + delay), edge(1.8, 0, 1e-9 + 90e-12))
    assert judged(tmp_path, CAPTURE, waves) == passes


@pytest.mark.parametrize("delay, passes", [(109.8e-12, 1), (110.2e-12, 0)])
def test_push_out_of_the_other_output(tmp_path, delay, passes):
    waves = (edge(0, 1.8, 1e-9 + 90e-12), edge(1.8, 0, 1e-9 + delay))
    assert judged(tmp_path, CAPTURE, waves) == passes


@pytest.mark.parametrize("level, passes", [(1.625, 1), (1.615, 0)])
def test_end_level_just_inside_and_just_outside(tmp_path, level, passes):
    waves = (edge(0, level, 1e-9 + 50e-12), edge(1.8, 0, 1e-9 + 50e-12))
    assert judged(tmp_path, CAPTURE, waves) == passes


@pytest.mark.parametrize("glitch, passes", [(0.175, 1), (0.185, 0)])
def test_standing_output_glitch_just_inside_and_just_outside(tmp_path, glitch, passes):
    waves = (f"0 0 1e-9 0 1.05e-9 {glitch} 1.1e-9 0", "0 1.8 3e-9 1.8")
    assert judged(tmp_path, STANDING, waves) == passes


@pytest.mark.parametrize("delays", [(105e-12, 90e-12), (90e-12, 105e-12)])
def test_margin_of_the_worse_output_by_hand(tmp_path, delays):
    # 105 ps against a 100 ps reference is a push-out of 5%, half the limit: ln 0.5
    waves = (edge(0, 1.8, 1e-9 + delays[0]), edge(1.8, 0, 1e-9 + delays[1]))
    passes, margin = judged(tmp_path, CAPTURE, waves, with_margin=True)
    assert passes == 1
    assert margin == pytest.approx(math.log(0.5), abs=0.02)


def test_margin_past_the_limit_is_positive(tmp_path):
    # 130 ps is a push-out of 30%, three times the limit: ln 3
    waves = (edge(0, 1.8, 1e-9 + 130e-12), edge(1.8, 0, 1e-9 + 90e-12))
    passes, margin = judged(tmp_path, CAPTURE, waves, with_margin=True)
    assert passes == 0
    assert margin == pytest.approx(math.log(3), abs=0.02)


def test_output_at_the_wrong_rail_has_no_margin(tmp_path):
    waves = (edge(0, 0.9, 1e-9 + 50e-12), edge(1.8, 0, 1e-9 + 50e-12))
    passes, margin = judged(tmp_path, CAPTURE, waves, with_margin=True)
    assert (passes, margin) == (0, sc.NO_MARGIN)


def test_standing_margin_by_hand(tmp_path):
    # A 90 mV glitch is half the 180 mV band: ln 0.5
    waves = ("0 0 1e-9 0 1.05e-9 0.09 1.1e-9 0", "0 1.8 3e-9 1.8")
    passes, margin = judged(tmp_path, STANDING, waves, with_margin=True)
    assert passes == 1
    assert margin == pytest.approx(math.log(0.5), abs=0.01)


@pytest.mark.parametrize("delays", [(120e-12, 150e-12), (150e-12, 120e-12)])
def test_reference_settles_by_the_slower_output(tmp_path, delays):
    # Q and Q_N stand-ins switch at fixed times; the clock's 50% point is t2
    deck = sc.FlopDeck(flop(), TT, SCHEMATIC)
    deck.start()
    ramp = sc.ramp_of(0.01)
    t2 = sc.QUIET + ramp / 2 + ramp + sc.LONG
    deck.lines += [f"let ramp1 = {ramp:g}", f"let ramp2 = {ramp:g}"]
    deck.reference(sc.races(deck.cell)[0], "r0j0")
    deck.expect("settled", "settle")
    deck.expect("slowest", "slowest")
    names = ["ok", "x", "t1", "t2", "tlast", "stop", "tmax", "tend", "ntran", "settle", "slowest"]
    lines = [f"let {name} = 0" for name in names] + [f"let quiet = {sc.QUIET:g}"] + deck.lines
    waves = (edge(0, 1.8, t2 + delays[0]), edge(1.8, 0, t2 + delays[1]))
    text = "\n".join(["* reference alone", "vd d 0 pwl(0 0 1 0)", "vclk clk 0 pwl(0 0 1 0)",
                      f"vq q 0 pwl({waves[0]})", f"vqn q_n 0 pwl({waves[1]})", "rq q 0 1k",
                      "rqn q_n 0 1k", ".control", "set noaskquit", *lines, "quit", ".endc",
                      ".end"]) + "\n"
    values = spice.run(text, tmp_path, [name.lower() for name in deck.expected])
    print(values)
    assert values["r0j0ok"] == 1
    assert values["r0j0q"] == pytest.approx(delays[0], abs=0.5e-12)
    assert values["slowest"] == pytest.approx(max(delays), abs=0.5e-12)
    assert values["settled"] == pytest.approx(sc.SETTLE_DELAYS * max(delays) + sc.QUIET,
                                              abs=1e-12)


# Results

def made_up_results(deck):
    # A plausible figure for every name the deck prints
    results = {}
    for index in range(deck.state_count):
        for output, level in deck.states[index].items():
            results[f"s{index}{output.lower()}"] = level * TT.vdd
    for name in deck.expected:
        name = name.lower()
        if name in results:
            continue
        if name.startswith("leak"):
            results[name] = 0.03
        elif name.endswith("flag"):
            results[name] = sc.FOUND
        elif re.fullmatch(r"r\d+j\d+ok", name):
            results[name] = 1
        elif re.fullmatch(r"c\d+[ab]", name):
            results[name] = 2e-15 * TT.vdd
        elif re.fullmatch(r"w\d+s\d+[ab]", name):
            results[name] = -10e-15
        else:
            results[name] = 100e-12
    return results


def test_scan_figures_fill_a_table_for_each_pin(scan_schematic):
    deck = sc.FlopDeck(scan_flop(), TT, scan_schematic)
    deck.text()
    tables = sc.tables(deck, made_up_results(deck))
    found = {(pin, kind): sorted(edges) for pin, _, kind, edges in tables.constraints}
    print(found)
    for pin in ("D", "SCD", "SCE"):
        assert found[pin, "setup"] == found[pin, "hold"] == [0, 1]
    assert len(tables.leakage) == 40 and len(tables.clock_power) == 4


@pytest.mark.parametrize("values", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_scan_enable_takes_the_slower_side(scan_schematic, values):
    deck = sc.FlopDeck(scan_flop(), TT, scan_schematic)
    deck.text()
    results = made_up_results(deck)
    sides = [index for index, item in enumerate(deck.race_items)
             if (item.kind, item.pin, item.edge) == ("setup", "SCE", 1)]
    assert len(sides) == 2
    for index, value in zip(sides, values):
        for point in range(9):
            results[f"k{index}p{point}"] = value
    tables = sc.tables(deck, results)
    setup = next(edges for pin, _, kind, edges in tables.constraints
                 if (pin, kind) == ("SCE", "setup"))
    assert setup[1] == pytest.approx([0.15] * 9)


def test_every_printed_figure_is_read(tmp_path):
    deck = sc.FlopDeck(flop(), TT, SCHEMATIC)
    deck.text()
    results = made_up_results(deck)
    tables = sc.tables(deck, results)
    print(f"{len(deck.expected)} figures, {len(tables.arcs)} arcs, "
          f"{len(tables.constraints)} constraint tables")
    assert len(tables.arcs) == 8
    assert {kind for _, _, kind, _ in tables.constraints} == set(sc.TIMING_TYPES)


@pytest.mark.parametrize("name, value, words", [
    ("s0q", 0.9, "shows Q"),
    ("r0j0ok", 0, "no reference delay"),
    ("k3p4flag", sc.NO_FAILURE, "holds no failure"),
    ("a0p0dq", -1e-12, "not positive"),
    ("leak3", -1e-3, "beyond the residue"),
])
def test_wrong_figures_fail(name, value, words):
    deck = sc.FlopDeck(flop(), TT, SCHEMATIC)
    deck.text()
    results = made_up_results(deck)
    results[name] = value
    with pytest.raises(ch.CharacterizeError, match=words):
        sc.tables(deck, results)


def test_missing_figure_fails():
    deck = sc.FlopDeck(flop(), TT, SCHEMATIC)
    deck.text()
    results = made_up_results(deck)
    del results["k0p0"]
    with pytest.raises(sc.FlopError, match="no figure k0p0"):
        sc.tables(deck, results)


def test_garbled_ngspice_output_fails():
    log = (CASES / "garbled_ngspice.txt").read_text()
    with pytest.raises(spice.SpiceError, match="k0p0"):
        spice.parse(log, ["s0q", "s0q_n", "leak0", "r0j0ok", "k0p0", "k0p0flag", "transients"])


def test_deck_runs_one_process_with_a_loop():
    deck = sc.FlopDeck(flop(), TT, SCHEMATIC)
    text = deck.text()
    print(f"{len(text.splitlines())} lines, {text.count('while busy')} searches")
    assert text.splitlines()[0] == "* ep12_dfbbp_1 sequential characterisation at tt_025C_1v80"
    assert text.count(".control") == 1
    assert text.count("while busy") == 8 * 9 + 12 * 3
    assert re.search(r"^\.ic .*v\(xdut\.m\)=\{ic_m\}", text, re.M)


def test_every_transient_runs_under_the_short_save_list():
    # A reset clears ngspice's save list, so each one is followed by the list
    # again, and the operating points run with every net after a delete
    deck = sc.FlopDeck(flop(), TT, SCHEMATIC)
    lines = deck.text().splitlines()
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    assert trans and resets
    print(f"{len(resets)} resets, {len(saves)} save lists, {len(trans)} transients")
    for tran in trans:
        last_reset = max((index for index in resets if index < tran), default=-1)
        assert any(last_reset < index < tran for index in saves), lines[tran]
    for index in saves:
        assert "xdut." not in lines[index]
    ops = [index for index, line in enumerate(lines) if line == "op"]
    for op in ops:
        last_save = max(index for index in saves if index < op)
        assert any(last_save < index < op for index, line in enumerate(lines)
                   if line in ("delete all", "reset")), op


# Liberty of a made-up result set

def small_tables():
    values = [0.1 * (index + 1) for index in range(len(ch.SLEWS) * len(ch.LOADS))]
    arcs = [("CLK", "Q", 1, {"cell_rise": values, "rise_transition": values}),
            ("CLK", "Q", 0, {"cell_fall": values, "fall_transition": values}),
            ("SET_B", "Q", 1, {"cell_rise": values, "rise_transition": values}),
            ("RESET_B", "Q", 0, {"cell_fall": values, "fall_transition": values}),
            ("CLK", "Q_N", 0, {"cell_fall": values, "fall_transition": values}),
            ("CLK", "Q_N", 1, {"cell_rise": values, "rise_transition": values}),
            ("SET_B", "Q_N", 0, {"cell_fall": values, "fall_transition": values}),
            ("RESET_B", "Q_N", 1, {"cell_rise": values, "rise_transition": values})]
    square = [0.01 * (index + 1) for index in range(9)]
    constraints = [("D", "CLK", "setup", {1: square, 0: square}),
                   ("D", "CLK", "hold", {1: square, 0: square}),
                   ("RESET_B", "CLK", "recovery", {1: square}),
                   ("RESET_B", "CLK", "removal", {1: square}),
                   ("SET_B", "CLK", "recovery", {1: square}),
                   ("SET_B", "CLK", "removal", {1: square}),
                   ("CLK", "CLK", "pulse", {1: [0.3, 0.4, 2.0], 0: [0.35, 0.45, 2.1]}),
                   ("RESET_B", "RESET_B", "pulse", {0: [0.3, 0.4, 2.0]}),
                   ("SET_B", "SET_B", "pulse", {0: [0.3, 0.4, 2.0]})]
    capacitance = {pin: (0.002, 0.003) for pin in PORTS[:4]}
    power = [("!D&SET_B&RESET_B", [0.02] * 7, [0.03] * 7),
             ("D&SET_B&RESET_B", [0.02] * 7, [0.03] * 7)]
    leakage = [("D&!CLK&SET_B&RESET_B&Q&!Q_N", 0.03), ("D&!CLK&SET_B&RESET_B&!Q&Q_N", 0.02)]
    return sc.FlopTables(leakage, capacitance, arcs, constraints, power)


def timing_groups(text, pin):
    body = liberty.block(text, 'cell ("ep12_dfbbp_1")', "ep12_dfbbp_1")
    pin_body = liberty.block(body, f'pin ("{pin}")', pin)
    return liberty.groups(pin_body, "timing", pin)


def test_ff_group_and_arcs_are_written():
    cell = flop()
    text = ch.liberty(TT, [cell], {cell.name: small_tables()})
    body = liberty.block(text, 'cell ("ep12_dfbbp_1")', "ep12_dfbbp_1")
    ff = liberty.block(body, "ff (", "ff")
    for key, value in FLIPFLOP.items():
        assert f'{key} : "{value}";' in ff
    assert 'clock : "true";' in liberty.block(body, 'pin ("CLK")', "CLK")
    assert [pin for pin, _, _ in liberty.cell_pins(text, cell.name)] == PORTS[:6]
    kinds = {}
    for pin in ("Q", "Q_N"):
        for group in timing_groups(text, pin):
            related = re.search(r'related_pin : "(\w+)"', group).group(1)
            kind = re.search(r'timing_type : "(\w+)"', group).group(1)
            sense = re.search(r'timing_sense : "(\w+)"', group).group(1)
            tables = re.findall(r"(cell_rise|cell_fall) \(", group)
            kinds[pin, related] = (kind, sense, tables)
    print(kinds)
    assert kinds["Q", "CLK"] == ("rising_edge", "non_unate", ["cell_rise", "cell_fall"])
    assert kinds["Q", "SET_B"] == ("preset", "negative_unate", ["cell_rise"])
    assert kinds["Q", "RESET_B"] == ("clear", "positive_unate", ["cell_fall"])
    assert kinds["Q_N", "SET_B"] == ("clear", "positive_unate", ["cell_fall"])
    assert kinds["Q_N", "RESET_B"] == ("preset", "negative_unate", ["cell_rise"])
    setup = [group for group in timing_groups(text, "D") if "setup_rising" in group][0]
    assert liberty.table_value(setup, "rise_constraint", (2, 0), "setup") == pytest.approx(0.07)
    pulse = [group for group in timing_groups(text, "CLK") if "min_pulse_width" in group][0]
    assert 'rise_constraint ("pulse_3")' in pulse and 'fall_constraint ("pulse_3")' in pulse


def test_opensta_reads_the_flop_without_warning(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    cell = flop()
    path = tmp_path / "flop.lib"
    path.write_text(ch.liberty(TT, [cell], {cell.name: small_tables()}))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.I)


def scan_tables(schematic):
    deck = sc.FlopDeck(scan_flop(), TT, schematic)
    deck.text()
    return sc.tables(deck, made_up_results(deck))


def test_test_cell_is_the_flop_without_its_multiplexer(scan_schematic):
    cell = scan_flop()
    text = ch.liberty(TT, [cell], {cell.name: scan_tables(scan_schematic)})
    body = liberty.block(text, 'cell ("ep12_sdfbbp_1")', "ep12_sdfbbp_1")
    test_cell = liberty.block(body, "test_cell ()", "test_cell")
    print(test_cell)
    outer = body[:body.find("test_cell")]

    # Outer ff with the multiplexer, test_cell's without
    assert 'next_state : "(D&!SCE)|(SCD&SCE)";' in liberty.block(outer, "ff (", "ff")
    inner_ff = liberty.block(test_cell, "ff (", "test ff")
    assert 'next_state : "D";' in inner_ff
    for key in ("clocked_on", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        assert f'{key} : "{SCAN_FLIPFLOP[key]}";' in inner_ff

    # Signal types in test_cell only
    signals = {}
    for match in liberty.PIN.finditer(test_cell):
        pin_body = liberty.block(test_cell[match.start():], match.group(0), match.group(1))
        kind = re.search(r'signal_type : "(\w+)"', pin_body)
        signals[match.group(1)] = kind.group(1) if kind else None
        assert "timing" not in pin_body and "capacitance" not in pin_body
    assert signals == {"D": None, "SCD": "test_scan_in", "SCE": "test_scan_enable", "CLK": None,
                       "SET_B": None, "RESET_B": None, "Q": "test_scan_out",
                       "Q_N": "test_scan_out_inverted"}
    assert "signal_type" not in outer
    assert [match.group(1) for match in liberty.PIN.finditer(outer)] == SCAN_PORTS[:8]

    # Setup and hold on every pin of next_state
    for pin in ("D", "SCD", "SCE"):
        pin_body = liberty.block(outer, f'pin ("{pin}")', pin)
        kinds = re.findall(r'timing_type : "(\w+)"', pin_body)
        assert kinds == ["setup_rising", "hold_rising"], pin


def test_plain_flop_has_no_test_cell():
    cell = flop()
    text = ch.liberty(TT, [cell], {cell.name: small_tables()})
    assert "test_cell" not in text and "signal_type" not in text


def test_opensta_and_yosys_read_the_scan_flop_without_warning(tmp_path, scan_schematic):
    sta, yosys = shutil.which("sta"), shutil.which("yosys")
    assert sta, "OpenSTA (sta) is not on PATH"
    assert yosys, "yosys is not on PATH"
    cell = scan_flop()
    path = tmp_path / "scan.lib"
    path.write_text(ch.liberty(TT, [cell], {cell.name: scan_tables(scan_schematic)}))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    for command in ([sta, "-no_init", "-no_splash", "-exit", str(script)],
                    [yosys, "-p", f"read_liberty -lib {path}"]):
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        print(result.stdout[-2000:] + result.stderr)
        assert result.returncode == 0
        assert not re.search(r"warning|error", result.stdout + result.stderr, re.I)


# The plain flip-flop as it was before the scan cell, from tests/cases/seqchar

def schedule_text(cell):
    # Every bench of the deck in order, a line each
    lines = [f"race {item.kind} {item.pin} {item.edge} {item.start} stored {item.stored} "
             f"{item.events} timed {item.timed} {item.expect}" for item in sc.races(cell)]
    lines += [f"launch {item.pin} {item.start} stored {item.stored} to {item.level} "
              f"{item.switching}" for item in sc.launches(cell)]
    lines += [f"leakage {levels} stored {stored}" for levels, stored in sc.leakage_states(cell)]
    lines += [f"capacitance {pin} {levels} stored {stored}"
              for pin, levels, stored in sc.capacitance_states(cell)]
    lines += [f"clock power {levels} stored {stored}"
              for levels, stored in sc.clock_power_states(cell)]
    lines.append(f"estimate {sc.estimate(cell)}")
    return "\n".join(lines) + "\n"


def plain_schedule():
    return schedule_text(flop())


def small_liberty():
    cell = flop()
    return ch.liberty(TT, [cell], {cell.name: small_tables()})


FROZEN = {"ep12_dfbbp_1_schedule.txt": plain_schedule, "ep12_dfbbp_1_small.lib": small_liberty}
FROZEN_NOTE = ("Written by python tests/test_seqchar.py --write-frozen with the characteriser of "
               "commit bcb515e, before the scan flip-flop.")


def frozen(name):
    # A case file's text below its note
    first, _, rest = (CASES / name).read_text().partition("\n")
    assert FROZEN_NOTE in first, f"{name} has no note of its origin"
    return rest


def test_plain_flop_schedule_unchanged():
    assert plain_schedule() == frozen("ep12_dfbbp_1_schedule.txt")


def test_plain_flop_liberty_unchanged():
    assert small_liberty() == frozen("ep12_dfbbp_1_small.lib")


def test_missing_results_fail():
    with pytest.raises(sc.FlopError, match="no results"):
        sc.cell_text(flop(), None)


# A figure sign-off never simulates again, against a bench of its own

def scan(tmp_path, offsets, name, step):
    # Each offset of D's 50% point before CLK's, Q's and Q_N's end levels and last crossings
    vdd, ramp, clock = TT.vdd, sc.ramp_of(1.5), 3e-9
    clock_ramp = sc.ramp_of(0.01)
    starts = [clock - offset - ramp / 2 for offset in offsets]
    text = (CASES / "setup_scan.sp").read_text().format(
        models="\n".join(spice.model_lines(TT)), netlist=SCHEMATIC, vdd=f"{vdd:g}",
        clock_start=f"{clock - clock_ramp / 2:.6g}", clock_end=f"{clock + clock_ramp / 2:.6g}",
        starts=" ".join(f"{start:.6g}" for start in starts), ramp=f"{ramp:.6g}",
        step=f"{step:g}", stop=f"{clock + 1e-9:.6g}", read=f"{clock + 1e-9 - 1e-12:.6g}",
        half=f"{vdd / 2:g}")
    work = tmp_path / name
    work.mkdir()
    (work / ".spiceinit").write_text(spice.SPICEINIT)
    (work / "scan.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "scan.sp"], cwd=work, capture_output=True,
                            text=True, timeout=600)
    rows = re.findall(r"^scan(\d+) = (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", result.stdout, re.M)
    assert result.returncode == 0 and len(rows) == len(offsets), result.stdout[-2000:]
    found = []
    for offset, (_, _, q, q_n, rise, fall) in zip(offsets, rows):
        captured = float(q) > 0.9 * vdd and float(q_n) < 0.1 * vdd and float(rise) > 0
        found.append((offset, captured, float(rise) - clock, float(fall) - clock))
    return found


def test_setup_at_a_point_signoff_never_takes(tmp_path):
    # D rising at 1.5 ns against a 10 ps clock: the last row, which sign-off's
    # constraint check never draws. The scan steps 20 ps with 10 ps time steps,
    # then 1 ps with 2 ps time steps. The two agree within 5 ps, the spread that
    # the characteriser's longer time steps give; twice the setup, or the
    # falling edge's, lies hundreds of ps away.
    cell = sc.model_of(build.CellSource(ch.ROOT / "cells" / "ep12_dfbbp_1.py"), 48.7968)
    item = next(item for item in sc.races(cell) if (item.kind, item.edge) == ("setup", 1))
    figure = sc.measure_point(cell, TT, SCHEMATIC, tmp_path / "point", item, 2, 0) * 1e-9
    print(f"characteriser: setup {figure * 1e12:.1f} ps")

    (_, _, reference_q, reference_q_n), = scan(tmp_path, [1.6e-9], "reference", 2e-12)
    assert reference_q > 0 and reference_q_n > 0

    def passing(row):
        offset, captured, delay_q, delay_q_n = row
        return captured and delay_q <= 1.1 * reference_q and delay_q_n <= 1.1 * reference_q_n

    coarse = scan(tmp_path, [step * 20e-12 for step in range(-10, 41)], "coarse", 10e-12)
    first = next(row[0] for row in coarse if passing(row))
    assert not passing(coarse[0])
    fine = scan(tmp_path, [first - step * 1e-12 for step in range(26)], "fine", 2e-12)
    least = min(row[0] for row in fine if passing(row))
    assert not passing(fine[-1])
    print(f"scan: setup {least * 1e12:.1f} ps, clock to Q {reference_q * 1e12:.1f} ps")
    assert abs(figure - least) <= 5e-12


def write_frozen():
    for name, writer in FROZEN.items():
        comment = ("# {}" if name.endswith(".txt") else "/* {} */").format(FROZEN_NOTE)
        (CASES / name).write_text(comment + "\n" + writer())
        print(f"wrote {CASES / name}")


if __name__ == "__main__":
    if sys.argv[1:] != ["--write-frozen"]:
        sys.exit("usage: python tests/test_seqchar.py --write-frozen")
    write_frozen()
