# Datasheet guards, kit tables and energy

from pathlib import Path
from types import SimpleNamespace

import pytest

from epstick import datasheet, liberty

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


# Kit tables at the datasheet point

SMALL = '''cell ("small") {
    area : 2.5;
    cell_leakage_power : 0.004;
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("Y") {
        direction : "output";
        function : "(!A)";
        internal_power () {
            related_pin : "A";
            rise_power ("p") { index_1("0.01, 0.1"); index_2("0.001, 0.005"); values("0.010, 0.030", "0.020, 0.040"); }
            fall_power ("p") { index_1("0.01, 0.1"); index_2("0.001, 0.005"); values("-0.004, -0.012", "-0.002, -0.010"); }
        }
        timing () {
            related_pin : "A";
            cell_rise ("d") { index_1("0.01, 0.1"); index_2("0.001, 0.005"); values("0.02, 0.06", "0.04, 0.08"); }
            cell_fall ("d") { index_1("0.01, 0.1"); index_2("0.001, 0.005"); values("0.01, 0.05", "0.03, 0.07"); }
        }
    }
}
'''


def test_table_between_points_is_bilinear():
    print("kit table: bilinear at the middle and exact at a corner")
    figures = datasheet.liberty_figures(SMALL, "small")
    assert figures is not None
    middle = datasheet.interpolate(SMALL, "cell_rise", "small", slew=0.055, load=0.003)
    assert middle == pytest.approx(0.05)
    assert datasheet.interpolate(SMALL, "cell_fall", "small", slew=0.1, load=0.001) == pytest.approx(0.03)
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.interpolate(SMALL, "cell_rise", "small", slew=0.2, load=0.003)


def test_kit_liberty_column_of_the_kit_inverter():
    print("kit table: sky130_fd_sc_hd__inv_1 at 53 ps and 3.6 fF")
    figures = datasheet.liberty_figures(datasheet.kit_liberty(), "sky130_fd_sc_hd__inv_1")
    assert figures["capacitance"] == {"A": pytest.approx(0.002302)}
    assert figures["leakage"] == pytest.approx(0.005326682)
    rise, fall = figures["delays"][("A", "Y")]
    # Rise lies between the kit's 3.57 and 9.52 fF points, nearer the first
    assert 0.0566328 < rise < 0.0903158 and 0.0410519 < fall < 0.0615784
    assert rise == pytest.approx(0.0568, abs=0.0005) and fall == pytest.approx(0.0411, abs=0.0005)
    # Rise plus fall of the split tables: 0.0125411 and -0.0071223 pJ at the nearest point
    assert figures["energy"]["A"] == pytest.approx(0.0125411 - 0.0071223, rel=0.02)


def test_kit_liberty_column_of_a_cell_the_kit_lacks():
    assert datasheet.liberty_figures(SMALL, "sky130_fd_sc_hd__fill_1") is None


# Energy arithmetic

TIMES = (0.05, 2.5, 5.0)        # ns
LEAKAGE = (2.0, 1.0)            # nW after the first and the second edge


def record(first, second):
    return {"qa_a0s0p0": first, "qb_a0s0p0": second}


def test_cycle_energy_of_a_known_record():
    print("energy: 12 fC and 1 fC from the supply at 1.8 V, 3.6 fF load")
    energy = datasheet.cycle_energy(record(-12e-15, -1e-15), "a0s0p0", TIMES, LEAKAGE, 0.0036, 1.8)
    supply = 13e-15 * 1.8 * 1e12
    leaked = (2.0 * 2.45 + 1.0 * 2.5) * 1e-6
    assert energy == pytest.approx(supply - leaked - 0.0036 * 1.8 ** 2)
    assert energy == pytest.approx(0.0117286, abs=1e-8)


def test_rise_plus_fall_in_either_order():
    print("energy: the output rising first or falling first")
    first = datasheet.cycle_energy(record(-12e-15, -1e-15), "a0s0p0", TIMES, LEAKAGE, 0.0036, 1.8)
    second = datasheet.cycle_energy(record(-1e-15, -12e-15), "a0s0p0", TIMES, LEAKAGE, 0.0036, 1.8)
    assert first == pytest.approx(second, abs=1e-12)


def test_largest_side_state_in_both_orders():
    print("energy: the largest of two side states, in both orders")
    model = datasheet.characterize.model("nand", ["A", "B", "Y", "VDD", "VSS"],
                                         {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT",
                                          "VDD": "INOUT", "VSS": "INOUT"}, {"Y": "!(A&B)"}, 1.0)
    model.arcs[0].sides = model.arcs[0].sides * 2
    windows = {(0, 0): TIMES, (0, 1): TIMES, (1, 0): TIMES}
    base = {f"leak{index}": 1.0 for index in range(4)}
    for small, large in ((-10e-15, -14e-15), (-14e-15, -10e-15)):
        values = dict(base, **{"qa_a0s0p0": small, "qb_a0s0p0": 0.0,
                               "qa_a0s1p0": large, "qb_a0s1p0": 0.0,
                               "qa_a1s0p0": small, "qb_a1s0p0": 0.0})
        energy = datasheet.switching_energy(model, values, windows, 1.8, load=0.0)
        assert energy["A"] == pytest.approx(14e-15 * 1.8e12 - 4.95e-6)


@pytest.mark.parametrize("values", [
    {"qa_a0s0p0": -12e-15},                           # second edge missing
    {"qa_a0s0p0": -12e-15, "qb_a0s0p0": float("nan")},
    {"qa_a0s0p0": "garbled", "qb_a0s0p0": -1e-15},
])
def test_missing_or_garbled_measurement_fails(values):
    with pytest.raises(datasheet.DatasheetError, match="energy bench"):
        datasheet.cycle_energy(values, "a0s0p0", TIMES, LEAKAGE, 0.0036, 1.8)


# Energy against the hand calculation

@pytest.mark.parametrize("ratio, fails", [
    (0.89, True), (0.91, False), (1.59, False), (1.61, True), (0.5, True), (2.0, True)])
def test_energy_guard_at_its_bounds(ratio, fails):
    hand = 0.00553
    assert bool(datasheet.compare_energy(ratio * hand, hand)) == fails


def test_hand_energy_of_wires_alone(tmp_path):
    print("hand energy: 1 fF to VSS once, 0.1 fF to A twice, and one junction")
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VDD VSS VPB VNB\n"
                    "X0 Y A VSS VNB sky130_fd_pr__nfet_01v8 ad=0 pd=0.65 as=0 ps=0 w=0.65 l=0.15\n"
                    "C0 Y VSS 1e-15\nC1 A Y 1e-16\n.ends cell\n")
    overlap = datasheet.DEVICES["sky130_fd_pr__nfet_01v8"]["overlap"] * 0.65e-6
    gate = datasheet.DEVICES["sky130_fd_pr__nfet_01v8"]["gate"]
    junction = gate[0] * 0.65e-6 * datasheet.junction_charge(gate, 1.8)
    expected = 1.8 * (junction + 1.8 * (1e-15 + 2 * (1e-16 + overlap))) * 1e12
    assert datasheet.hand_switching_energy(path) == pytest.approx(expected)


def test_hand_energy_without_a_drain_on_the_output_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VDD VSS\nC0 Y VSS 1e-15\n.ends cell\n")
    with pytest.raises(datasheet.DatasheetError, match="no device"):
        datasheet.hand_switching_energy(path)


# Partners

@pytest.mark.parametrize("names", [["ep12_dfbbp_1", "ep12_inv_1"], ["ep12_inv_1", "ep12_dfbbp_1"]])
def test_flipflop_has_a_partner_by_function(names, capsys):
    print("partners: the inverter by name and the flip-flop by its ff function")
    assert datasheet.partners(names) == {"ep12_inv_1": "sky130_fd_sc_hd__inv_1",
                                         "ep12_dfbbp_1": "sky130_fd_sc_hd__dfbbp_1"}
    assert capsys.readouterr().err == ""


def test_partners_of_the_whole_library_hold_the_flipflops(capsys):
    assert datasheet.main(["--partners"]) == 0
    words = capsys.readouterr().out.split()
    assert "sky130_fd_sc_hd__inv_1" in words and "sky130_fd_sc_hd__dfbbp_1" in words
    assert "sky130_fd_sc_hd__sdfbbp_1" in words
    assert datasheet.main(["--partners", "ep12_dfbbp_1"]) == 0
    assert capsys.readouterr().out.strip() == "sky130_fd_sc_hd__dfbbp_1"


def flop_source(name, clocked_on="CLK", clock="CLK", next_state="D"):
    directions = {pin: "INPUT" for pin in ("D", clock, "SET_B", "RESET_B")}
    directions.update({"Q": "OUTPUT", "Q_N": "OUTPUT"})
    return SimpleNamespace(name=name, directions=directions, function={"Q": "IQ", "Q_N": "IQN"},
                           flipflop={"next_state": next_state, "clocked_on": clocked_on,
                                     "clear": "!RESET_B", "preset": "!SET_B"})


@pytest.mark.parametrize("source, partner", [
    (flop_source("ep12_dfbbp_1"), "sky130_fd_sc_hd__dfbbp_1"),
    (flop_source("x_dfbbn_2", "!CLK_N", "CLK_N"), "sky130_fd_sc_hd__dfbbn_2"),
    (flop_source("x_dfbbn_1", "!CLK_N", "CLK_N"), "sky130_fd_sc_hd__dfbbn_1"),
    (flop_source("ep12_dfbbp_2"), None),                       # no dfbbp_2 in the kit
    (flop_source("ep12_dfbbp_1", next_state="!D"), None),      # no such function
    (flop_source("ep12_dfbbp_1", "!CLK"), None),               # falling edge on a pin named CLK
])
def test_flop_partner_by_function_pins_and_drive(source, partner):
    print(f"partner of {source.name}: {partner}")
    assert datasheet.flop_partner(source, datasheet.kit_liberty()) == partner


def test_same_function_with_renamed_state():
    assert datasheet.same_function("!IQN", "!IQ_N", {"IQ_N": "IQN"})
    assert not datasheet.same_function("IQN", "!IQ_N", {"IQ_N": "IQN"})
    assert datasheet.same_function("(D&!SCE)|(SCD&SCE)", "(D&!SCE) | (SCD&SCE)")
    assert datasheet.same_function(None, None) and not datasheet.same_function("D", None)


# Flip-flop Liberty at the datasheet point

FLOP = (Path(__file__).parent / "cases" / "datasheet" / "flop.lib").read_text()


def test_flop_liberty_at_the_datasheet_point():
    print("flop case: linear tables read at 53 ps and 3.6 fF")
    figures = datasheet.flop_figures(FLOP, "small_ff")
    assert figures["clock"] == "CLK" and figures["variables"] == ("IQ", "IQN")
    assert figures["area"] == 20.5 and figures["leakage"] == 0.025
    assert figures["capacitance"] == {"D": 0.0021, "CLK": 0.0018, "RESET_B": 0.0030}
    assert figures["delays"] == {("CLK", "Q"): {"rise": pytest.approx(0.369),
                                                "fall": pytest.approx(0.319)},
                                 ("RESET_B", "Q"): {"fall": pytest.approx(0.269)}}
    constraints = figures["constraints"]
    assert constraints[("D", "CLK", "setup_rising")] == {"rise": pytest.approx(0.1645),
                                                         "fall": pytest.approx(0.2645)}
    assert constraints[("D", "CLK", "hold_rising")] == {"rise": pytest.approx(-0.0715)}
    assert constraints[("RESET_B", "CLK", "recovery_rising")] == {"rise": pytest.approx(0.0745)}
    assert constraints[("CLK", "CLK", "min_pulse_width")] == {"rise": pytest.approx(0.343),
                                                              "fall": pytest.approx(0.293)}
    # The larger of the two internal_power groups: 24.3 + 10 and 34.3 + 12 fJ
    assert figures["energy"] == {"CLK": pytest.approx(0.0463)}


def swapped_power_groups(text):
    pin = liberty.block(text, 'pin ("CLK")', "case")
    first, second = liberty.groups(pin, "internal_power", "case")
    return text.replace(first, "@@").replace(second, first).replace("@@", second)


@pytest.mark.parametrize("text", [FLOP, swapped_power_groups(FLOP)])
def test_clock_energy_takes_the_larger_group_in_either_order(text):
    print("flop case: clock energy groups in both orders")
    assert datasheet.flop_figures(text, "small_ff")["energy"]["CLK"] == pytest.approx(0.0463)


@pytest.mark.parametrize("values", [(0.2, 0.3), (0.3, 0.2), (-0.1, -0.2), (-0.2, -0.1)])
def test_keep_worst_in_either_order(values):
    found = {}
    for value in values:
        datasheet.keep_worst(found, ("D", "CLK", "setup_rising"), "rise", value)
    assert found == {("D", "CLK", "setup_rising"): {"rise": max(values)}}


def test_repeated_timing_group_keeps_the_greater_in_either_order():
    print("flop case: a second setup group, higher or lower")
    pin = liberty.block(FLOP, 'pin ("D")', "case")
    setup = liberty.groups(pin, "timing", "case")[0]
    higher = setup.replace('"0.100, 0.190", "0.145, 0.235"', '"0.200, 0.290", "0.245, 0.335"')
    for extra, expected in ((higher, 0.2645), (setup.replace("0.100", "0.000"), 0.1645)):
        for order in ((setup, extra), (extra, setup)):
            text = FLOP.replace(setup, order[0] + "}\n            timing () {" + order[1])
            value = datasheet.flop_figures(text, "small_ff")["constraints"][
                ("D", "CLK", "setup_rising")]["rise"]
            assert value == pytest.approx(expected)


@pytest.mark.parametrize("old, new, words", [
    ('ff ("IQ", "IQN") {', 'latch ("IQ", "IQN") {', "0 ff heads"),
    ('ff ("IQ", "IQN") {', 'ff (IQ, IQN) {', "0 readable ff groups"),
    ('"0.100, 0.190", "0.145, 0.235"', '"0.100, 0.1x0", "0.145, 0.235"', "cannot read"),
    ('values("0.300, 0.390")', 'values("0.300, 0.390, 0.400")', "does not fit"),
    ('rise_power ("power_2") { index_1("0.01, 0.1"); values("0.020, 0.029"); }', '',
     "no rise_power"),
    ('related_pin : "CLK";\n                timing_type : "rising_edge";',
     'timing_type : "rising_edge";', "no related_pin"),
    ('index_1("0.01, 0.1");\n                    index_2("0.01, 0.1");\n'
     '                    values("0.010, 0.100"',
     'index_1("0.06, 0.1");\n                    index_2("0.01, 0.1");\n'
     '                    values("0.010, 0.100"', "outside"),
    ('cell ("small_ff")', 'cell ("other_ff")', "no cell"),
])
def test_missing_or_garbled_flop_liberty_fails(old, new, words):
    assert old in FLOP
    with pytest.raises((datasheet.DatasheetError, liberty.LibertyError), match=words):
        datasheet.flop_figures(FLOP.replace(old, new, 1), "small_ff")


def test_clock_without_energy_or_delay_fails():
    pin = liberty.block(FLOP, 'pin ("CLK")', "case")
    text = FLOP
    for group in liberty.groups(pin, "internal_power", "case"):
        text = text.replace("internal_power () {" + group + "}", "")
    with pytest.raises(datasheet.DatasheetError, match="no internal_power on the clock pin CLK"):
        datasheet.flop_figures(text, "small_ff")
    text = FLOP.replace('related_pin : "CLK";\n                timing_type : "rising_edge";',
                        'related_pin : "D";\n                timing_type : "rising_edge";')
    with pytest.raises(datasheet.DatasheetError, match="no delay from CLK to Q"):
        datasheet.flop_figures(text, "small_ff")


def test_kit_flipflop_column():
    print("kit table: sky130_fd_sc_hd__dfbbp_1 at 53 ps and 3.6 fF")
    figures = datasheet.flop_figures(datasheet.kit_liberty(), "sky130_fd_sc_hd__dfbbp_1")
    assert figures["variables"] == ("IQ", "IQ_N") and figures["ff"]["clear_preset_var1"] == "H"
    # Rise plus fall of the clock pin, 53.0 ps lying just below the kit's 53.13 ps point
    assert figures["energy"]["CLK"] == pytest.approx(0.0274399 + 0.0225003, rel=1e-3)
    # Setup of D rising, between the kit's 10 ps and 500 ps points on both axes
    share = (0.053 - 0.01) / 0.49
    low = 0.0715801 * (1 - share) + 0.1893698 * share
    high = -0.0022643 * (1 - share) + 0.1057598 * share
    setup = figures["constraints"][("D", "CLK", "setup_rising")]["rise"]
    assert setup == pytest.approx(low * (1 - share) + high * share)
    # Pulse width of CLK high, one index: 209.3 ps at 10 ps and 833.3 ps at 500 ps
    pulse = figures["constraints"][("CLK", "CLK", "min_pulse_width")]["rise"]
    assert pulse == pytest.approx(0.209331 * (1 - share) + 0.8333333 * share)
    assert set(figures["delays"]) >= {("CLK", "Q"), ("CLK", "Q_N")}


# Clock bench

NETLIST = ".subckt small_ff D CLK RESET_B Q VDD VSS VPB VNB\n.ends small_ff\n"


def small_flop(tmp_path, netlist=NETLIST):
    path = tmp_path / "small_ff.spice"
    path.write_text(netlist)
    return datasheet.flop_of("small_ff", path, FLOP), path


def test_flop_pins_from_netlist_and_liberty(tmp_path):
    flop, _ = small_flop(tmp_path)
    assert (flop.clock, flop.data, flop.clear, flop.preset) == (
        "CLK", "D", datasheet.seqchar.Control("RESET_B", 0), None)
    assert flop.outputs == {"Q": "IQ"} and flop.shown(1) == {"Q": 1}


def test_flop_with_a_stray_port_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="SE"):
        small_flop(tmp_path, NETLIST.replace("RESET_B Q", "RESET_B SE Q"))


@pytest.mark.parametrize("next_state, pin", [
    ("D", "D"), ("(D&!SCE)|(SCD&SCE)", "D"), ("D&E", None), ("D^E", None)])
def test_data_pin(next_state, pin):
    levels = {"D": False, "E": False, "SCE": False, "SCD": False}
    if pin is None:
        with pytest.raises(datasheet.DatasheetError, match="data pins"):
            datasheet.data_pin(next_state, levels)
    else:
        assert datasheet.data_pin(next_state, levels) == pin


def test_clock_bench_deck(tmp_path):
    print("clock bench: sources and measures of the small flop")
    flop, path = small_flop(tmp_path)
    bench = datasheet.ClockBench(flop, datasheet.spice.CORNERS["tt_025C_1v80"], path)
    text = bench.text()
    ramp = 0.053 / 0.6
    assert f"vreset_b reset_b 0 pwl(0 0 {0.5 - ramp / 2:.4f}n 0 {0.5 + ramp / 2:.4f}n 1.8)" in text
    clock = next(line for line in text.splitlines() if line.startswith("vclk "))
    assert clock.count("n 1.8") == 10 and clock.endswith("20.0442n 0)")
    assert "td=8.5n rise=1 targ v(q) val=0.9 td=8.5n rise=1" in text
    assert "td=17.5n rise=1 targ v(q) val=0.9 td=17.5n fall=1" in text
    assert "let supply = i(vsup_vdd) + i(vsup_vpb)" in text
    assert bench.expected == ["d0q", "d1q", "q0", "q1", "l0q", "l1q", "l2q"]


def bench_results(**changes):
    results = {"d0q": 4.0e-10, "d1q": 3.5e-10, "q0": -30e-15, "q1": -25e-15,
               "l0q": 0.0, "l1q": 1.8, "l2q": 0.01}
    results.update(changes)
    return results


@pytest.mark.parametrize("charges", [(-30e-15, -25e-15), (-25e-15, -30e-15)])
def test_clock_bench_takes_the_larger_energy_in_either_order(tmp_path, charges):
    flop, path = small_flop(tmp_path)
    bench = datasheet.ClockBench(flop, datasheet.spice.CORNERS["tt_025C_1v80"], path)
    figures = bench.figures(bench_results(q0=charges[0], q1=charges[1]))
    assert figures["energy"] == {"CLK": pytest.approx(30e-15 * 1.8 * 1e12)}
    assert figures["delays"] == {("CLK", "Q"): {"rise": pytest.approx(0.4),
                                                "fall": pytest.approx(0.35)}}


@pytest.mark.parametrize("changes, words", [
    ({"d0q": None}, "no usable d0q"),
    ({"q1": float("nan")}, "no usable q1"),
    ({"l1q": "garbled"}, "no usable l1q"),
    ({"l1q": 1.5}, "shows Q at 1.500 V where 1 is stored"),
    ({"l2q": 0.2}, "shows Q at 0.200 V where 0 is stored"),
])
def test_clock_bench_missing_garbled_or_wrong_fails(tmp_path, changes, words):
    flop, path = small_flop(tmp_path)
    bench = datasheet.ClockBench(flop, datasheet.spice.CORNERS["tt_025C_1v80"], path)
    results = {name: value for name, value in bench_results(**changes).items()
               if value is not None}
    with pytest.raises(datasheet.DatasheetError, match=words):
        bench.figures(results)


# Liberty against the clock bench

BENCH = {"delays": {("CLK", "Q"): {"rise": 0.4, "fall": 0.35}}, "energy": {"CLK": 0.05}}


def flop_table(scale_delay=1.0, scale_energy=1.0):
    return {"delays": {("CLK", "Q"): {"rise": 0.4 * scale_delay, "fall": 0.35}},
            "energy": {"CLK": 0.05 * scale_energy}}


@pytest.mark.parametrize("scale, fails", [
    (1.0, False), (1.09, False), (0.91, False), (1.11, True), (0.89, True), (2.0, True),
    (0.5, True)])
def test_flop_liberty_against_the_bench_at_its_bounds(scale, fails):
    for table, key in ((flop_table(scale_delay=scale), "small_ff/CLK-Q/rise"),
                       (flop_table(scale_energy=scale), "small_ff/CLK/energy")):
        problems = datasheet.compare_flop(BENCH, table, "small_ff")
        assert [name for name, _ in problems] == ([key] if fails else [])


def test_flop_liberty_without_the_benched_arc_fails():
    table = {"delays": {("CLK", "Q"): {"fall": 0.35}}, "energy": {}}
    problems = datasheet.compare_flop(BENCH, table, "small_ff")
    assert [name for name, _ in problems] == ["small_ff/CLK-Q/rise", "small_ff/CLK/energy"]


def test_kit_clock_arcs_need_both_edges():
    delays = {("CLK", "Q"): {"rise": 0.5, "fall": 0.4}, ("SET_B", "Q"): {"rise": 0.3}}
    assert datasheet.clock_arcs(delays, "CLK", "kit") == {("CLK", "Q"): (0.5, 0.4)}
    with pytest.raises(datasheet.DatasheetError, match="no rise and fall"):
        datasheet.clock_arcs({("CLK", "Q"): {"rise": 0.5}}, "CLK", "kit")


def test_flop_page_rows():
    print("flop page: clock rows first, kit figures it lacks as a dash")
    ours = datasheet.flop_figures(FLOP, "small_ff")
    table = dict(ours, constraints={}, ff={"clear_preset_var1": "H"})
    text = datasheet.flop_page("small_ff", "kit_ff", ours, BENCH, BENCH, table, 30.0)
    rows = [line for line in text.splitlines() if line.startswith("| Delay")]
    assert rows[0].startswith("| Delay CLK to Q, output rise, 53 ps slew, 3.6 fF | ps | 369.0 | "
                              "400.0 | 400.0 | 369.0 |")
    assert rows[-1].startswith("| Delay RESET_B to Q, output fall")
    assert ("| Setup D rising to CLK rising, 53 ps slews | ps | 164.5 | - | - | - |" in text)
    assert "| Energy CLK, rise plus fall, 53 ps slew, data held | fJ | 46.30 | 50.00 |" in text


def kit_netlist(tmp_path, body=""):
    path = tmp_path / "sky130_fd_sc_hd__inv_1.spice"
    path.write_text(f".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n{body}.ends\n")
    return path


def test_kit_tables_are_taken_from_the_store_when_nothing_changed(tmp_path, monkeypatch):
    netlist, store = kit_netlist(tmp_path), tmp_path / "store"
    runs = []

    def characterised(model, corner, path, work):
        runs.append(model.name)
        raise RuntimeError("ran")

    monkeypatch.setattr(datasheet.characterize, "run_cell", characterised)
    monkeypatch.setattr(datasheet.characterize, "liberty", lambda *args: "tables\n")
    with pytest.raises(RuntimeError, match="ran"):
        datasheet.run_kit("sky130_fd_sc_hd__inv_1", netlist, tmp_path / "work", store)

    # Store a result by hand under the key that the deck and netlist give
    monkeypatch.setattr(datasheet.characterize, "run_cell", lambda *args: ({}, 0.0))
    cell, _, text, kept = datasheet.run_kit("sky130_fd_sc_hd__inv_1", netlist, tmp_path / "work",
                                            store)
    assert (text, kept) == ("tables\n", False)
    monkeypatch.setattr(datasheet.characterize, "run_cell", characterised)
    cell, _, text, kept = datasheet.run_kit("sky130_fd_sc_hd__inv_1", netlist, tmp_path / "work",
                                            store)
    assert (text, kept) == ("tables\n", True)

    # A changed netlist runs again
    kit_netlist(tmp_path, "* re-extracted\n")
    with pytest.raises(RuntimeError, match="ran"):
        datasheet.run_kit("sky130_fd_sc_hd__inv_1", netlist, tmp_path / "work", store)
    assert runs == ["sky130_fd_sc_hd__inv_1"] * 2


def test_garbled_kit_key_runs_again(tmp_path, monkeypatch):
    netlist, store = kit_netlist(tmp_path), tmp_path / "store"
    store.mkdir()
    (store / "sky130_fd_sc_hd__inv_1.lib").write_text("old tables\n")
    (store / "sky130_fd_sc_hd__inv_1.key").write_text("not a key\n")
    monkeypatch.setattr(datasheet.characterize, "run_cell", lambda *args: ({}, 0.0))
    monkeypatch.setattr(datasheet.characterize, "liberty", lambda *args: "new tables\n")
    assert datasheet.run_kit("sky130_fd_sc_hd__inv_1", netlist, tmp_path / "w", store)[2:] == (
        "new tables\n", False)
