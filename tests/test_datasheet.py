# Datasheet guards, kit tables and energy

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


@pytest.mark.parametrize("names", [["ep12_dfbbp_1", "ep12_inv_1"], ["ep12_inv_1", "ep12_dfbbp_1"]])
def test_flipflop_has_no_page(names, capsys):
    assert datasheet.partners(names) == {"ep12_inv_1": "sky130_fd_sc_hd__inv_1"}
    assert capsys.readouterr().err.splitlines() == [
        "ep12_dfbbp_1: sequential, not characterised; listed in signoff/pending"]


def test_partners_of_the_whole_library_leave_out_the_flipflop(capsys):
    assert datasheet.main(["--partners"]) == 0
    captured = capsys.readouterr()
    assert "dfbbp" not in captured.out and "sky130_fd_sc_hd__inv_1" in captured.out
    assert "ep12_dfbbp_1: sequential, not characterised" in captured.err
    assert datasheet.main(["--partners", "ep12_dfbbp_1"]) == 0
    assert capsys.readouterr().out.strip() == ""
