# Characteriser: arcs, side states, tables, netlists and the Liberty it writes

import pytest

from epstick import characterize as ch
from epstick import liberty, logic, seqchar, spice

TT = spice.CORNERS["tt_025C_1v80"]


def test_function_parser():
    tree = logic.parse("!((A1&A2)|B1)")
    assert logic.pins(tree) == {"A1", "A2", "B1"}
    assert logic.evaluate(tree, {"A1": True, "A2": True, "B1": False}) is False
    assert logic.evaluate(tree, {"A1": True, "A2": False, "B1": False}) is True
    assert logic.evaluate(logic.parse("A|B&C"), {"A": False, "B": True, "C": False}) is False
    assert logic.evaluate(logic.parse("A^B"), {"A": True, "B": True}) is False


@pytest.mark.parametrize("text", ["A &", "(A|B", "A $ B", "", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_inverter_arc():
    arcs = ch.arcs_of(["A"], {"Y": "!A"})
    assert [(arc.pin, arc.output, arc.sense, arc.sides) for arc in arcs] == [
        ("A", "Y", "negative_unate", [{}])]


def test_a21oi_side_states():
    arcs = {arc.pin: arc for arc in ch.arcs_of(["A1", "A2", "B1"], {"Y": "!((A1&A2)|B1)"})}
    assert arcs["A1"].sides == [{"A2": True, "B1": False}]
    assert arcs["A2"].sides == [{"A1": True, "B1": False}]
    assert len(arcs["B1"].sides) == 3
    assert all(arc.sense == "negative_unate" for arc in arcs.values())


def test_non_unate_arc_fails():
    with pytest.raises(ch.CharacterizeError, match="not unate"):
        ch.arcs_of(["A", "B"], {"Y": "A^B"})


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(ch.CharacterizeError, match="no input"):
        ch.arcs_of(["A"], {"Y": "!C"})


@pytest.mark.parametrize("values", [[0.2, 0.3], [0.3, 0.2]])
def test_slowest_in_both_orders(values):
    assert ch.slowest(values) == 0.3


def test_slowest_of_nothing_fails():
    with pytest.raises(ch.CharacterizeError):
        ch.slowest([])


def fake_results(cell, slow_side):
    # Every measure for two side states; one side is slower by 10 ps
    results = {"leak0": 1.0, "leak1": 2.0, "leak2": 3.0, "leak3": 4.0}
    for pin_index in range(len(cell.inputs)):
        for side in range(2):
            results[f"qrise_c{pin_index}s{side}"] = -2e-15 * TT.vdd
            results[f"qfall_c{pin_index}s{side}"] = 2e-15 * TT.vdd
    for point in range(len(ch.SLEWS) * len(ch.LOADS)):
        for side in range(2):
            extra = 10e-12 if side == slow_side else 0.0
            tag = f"a0s{side}p{point}"
            results.update({f"drise_{tag}": 50e-12 + extra, f"dfall_{tag}": 30e-12 + extra,
                            f"srise_{tag}": 40e-12, f"sfall_{tag}": 20e-12,
                            f"qa_{tag}": -1e-15, f"qb_{tag}": -2e-15,
                            f"ya_{tag}": TT.vdd, f"yb_{tag}": 0.0, f"yc_{tag}": TT.vdd})
    return results


@pytest.mark.parametrize("slow_side", [0, 1])
def test_tables_take_the_slowest_side_state(slow_side):
    cell = ch.model("ep12_nor2_1", ["A", "B", "Y", "VDD", "VSS"],
                    {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                    {"Y": "!A"}, 1.0)
    cell.arcs[0].sides = [{"B": False}, {"B": True}]
    leakage, capacitance, timing = ch.tables(cell, TT, fake_results(cell, slow_side))
    table = timing[0][1]
    assert table["cell_rise"][0] == pytest.approx(0.060)
    assert table["cell_fall"][0] == pytest.approx(0.040)
    assert capacitance["A"] == (pytest.approx(0.002), pytest.approx(0.002))
    assert leakage == [1.0, 2.0, 3.0, 4.0]


def test_energy_takes_the_load_off_the_rising_edge():
    cell = ch.model("ep12_inv_1", ["A", "Y", "VDD", "VSS"],
                    {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}, {"Y": "!A"}, 1.0)
    results = fake_results(cell, 0)
    _, _, timing = ch.tables(cell, TT, results)
    table = timing[0][1]
    # Input rises first, so the output rises in the second window (qb)
    load = ch.LOADS[0]
    assert table["rise_power"][0] == pytest.approx(2e-15 * TT.vdd * 1e12 - load * TT.vdd ** 2)
    assert table["fall_power"][0] == pytest.approx(1e-15 * TT.vdd * 1e12)


@pytest.mark.parametrize("sense, function, window", [("negative_unate", "!A", 2),
                                                     ("positive_unate", "A", 1)])
def test_load_energy_follows_the_output_swing(sense, function, window):
    # An output 5 mV short of the rail when its rising window ends was charged
    # by 5 mV less, so its load took C V (V - 5 mV) from the supply
    cell = ch.model("ep12_nokit_1", ["A", "Y", "VDD", "VSS"],
                    {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                    {"Y": function}, 1.0)
    assert cell.arcs[0].sense == sense
    vdd, load = TT.vdd, ch.LOADS[-1]
    results = fake_results(cell, 0)
    for point in range(len(ch.SLEWS) * len(ch.LOADS)):
        levels = [vdd, 0.0, vdd - 0.005] if window == 2 else [0.0, vdd - 0.005, 0.0]
        for name, level in zip(("ya", "yb", "yc"), levels):
            results[f"{name}_a0s0p{point}"] = level
    table = ch.tables(cell, TT, results)[2][0][1]
    supply = (2e-15 if window == 2 else 1e-15) * vdd * 1e12
    hand = supply - 0.1813 * 1.8 * 1.795
    assert table["rise_power"][6] == pytest.approx(hand, rel=1e-9)
    assert table["rise_power"][6] != pytest.approx(supply - load * vdd * vdd, rel=1e-3)


def inverter():
    return ch.model("ep12_inv_1", ["A", "Y", "VDD", "VSS", "VPB", "VNB"],
                    {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
                     "VPB": "INOUT", "VNB": "INOUT"}, {"Y": "!A"}, 5.6304)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacterizeError, match="run signoff extract"):
        ch.check_netlist(tmp_path / "ep12_inv_1.spice", inverter())


@pytest.mark.parametrize("text, words", [
    ("* nothing here\n", "no .subckt"),
    (".subckt ep12_inv_1 Y A VDD VSS VPB VNB\n.ends\n", "differ"),
    (".subckt ep12_inv_1 A Y VDD VSS VPB VNB\nX0 Y A VSS VNB nfet\n", "never ends"),
])
def test_garbled_netlist_fails(tmp_path, text, words):
    path = tmp_path / "ep12_inv_1.spice"
    path.write_text(text)
    with pytest.raises(ch.CharacterizeError, match=words):
        ch.check_netlist(path, inverter())


def test_wrapped_header_is_read(tmp_path):
    path = tmp_path / "ep12_inv_1.spice"
    path.write_text(".subckt ep12_inv_1 A Y VDD\n+ VSS VPB VNB\n.ends\n")
    ch.check_netlist(path, inverter())


def test_deck_measures_every_point(tmp_path):
    deck = ch.Deck(inverter(), TT, tmp_path / "ep12_inv_1.spice")
    text = deck.text()
    points = len(ch.SLEWS) * len(ch.LOADS)
    assert len([name for name in deck.expected if name.startswith("drise_")]) == points
    assert len([name for name in deck.expected if name.startswith("leak")]) == 2
    assert text.splitlines()[0].startswith("* ep12_inv_1 characterisation")
    assert "vsup_vdd vdd 0 1.8" in text and "vsup_vpb vpb 0 1.8" in text


def test_liberty_round_trip():
    cell = inverter()
    results = fake_results(cell, 0)
    text = ch.liberty(TT, [cell], {cell.name: ch.tables(cell, TT, results)})
    assert liberty.delays(text, "ep12_inv_1")[("A", "Y")] == (pytest.approx(0.060),
                                                              pytest.approx(0.040))
    assert liberty.number(text, "ep12_inv_1", "area") == pytest.approx(5.6304)
    assert [pin for pin, _, _ in liberty.cell_pins(text, "ep12_inv_1")] == ["A", "Y"]


def test_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.delays('cell ("ep12_inv_1") { pin ("Y") { timing () { related_pin : "A"; ', "ep12_inv_1")


@pytest.mark.parametrize("names", [["ep12_dfbbp_1", "ep12_inv_1", "ep12_nand2_1"],
                                   ["ep12_inv_1", "ep12_nand2_1", "ep12_dfbbp_1"]])
def test_flipflop_joins_the_liberty(names, capsys):
    models = ch.cell_models(ch.ROOT / "lef", names)
    assert [model.name for model in models] == names
    assert [isinstance(model, seqchar.FlopModel) for model in models] == [
        name == "ep12_dfbbp_1" for name in names]
    assert capsys.readouterr().out == ""


def test_every_cell_is_characterised():
    names = [model.name for model in ch.cell_models(ch.ROOT / "lef")]
    assert names == sorted(path.stem for path in (ch.ROOT / "cells").glob("ep12_*.py"))


def test_flipflop_deck_starts_first():
    models = ch.cell_models(ch.ROOT / "lef", ["ep12_inv_1", "ep12_a21oi_1", "ep12_dfbbp_1"])
    counts = {model.name: ch.estimate(model) for model in models}
    print(counts)
    assert max(counts, key=counts.get) == "ep12_dfbbp_1"
    assert counts["ep12_a21oi_1"] > counts["ep12_inv_1"]
