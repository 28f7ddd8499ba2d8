# Liberty reader: timing groups written compactly, tables and garbled text

from pathlib import Path

import pytest

from epstick import liberty

COMPACT = Path(__file__).parent / "cases" / "liberty" / "compact.lib"
ARCS = {("A", "Y"): (0.031, 0.032), ("B", "Y"): (0.041, 0.042)}


@pytest.mark.parametrize("cell", ["ep12_spaced_ab", "ep12_spaced_ba",
                                  "ep12_tight_ab", "ep12_tight_ba"])
def test_two_timing_groups_on_one_line(cell):
    found = liberty.delays(COMPACT.read_text(), cell)
    print(f"{cell}: {found}")
    assert found == ARCS


def test_pins_and_numbers_of_the_compact_file():
    text = COMPACT.read_text()
    assert liberty.cell_pins(text, "ep12_tight_ba") == [
        ("A", "input", None), ("B", "input", None), ("Y", "output", "!(A&B)")]
    assert liberty.number(text, "ep12_tight_ab", "area") == pytest.approx(3.7536)
    assert liberty.pin_number(text, "ep12_spaced_ba", "B", "capacitance") == pytest.approx(0.0022)


def test_compact_pin_head():
    text = COMPACT.read_text().replace('pin ("Y") {', 'pin("Y"){')
    assert liberty.delays(text, "ep12_tight_ab") == ARCS


def test_table_point_past_the_last_load_fails():
    text = COMPACT.read_text()
    assert liberty.delays(text, "ep12_spaced_ab", (2, 2)) == ARCS
    assert liberty.delays(text, "ep12_spaced_ab", (0, 0))[("A", "Y")] == (0.010, 0.010)
    with pytest.raises(liberty.LibertyError, match="cannot read the cell_rise table"):
        liberty.delays(text, "ep12_spaced_ab", (2, 3))


@pytest.mark.parametrize("cut, match", [
    ('}timing(){ related_pin', "heads but"),
    ('timing(){ related_pin : "A";', "no related_pin"),
    ('cell_rise ("del_1_3_3") {', "no cell_rise table"),
])
def test_garbled_timing_group_fails(cut, match):
    # Drop the brace of the second head, the first related_pin, or the first cell_rise table
    text = COMPACT.read_text()
    start = text.index('cell ("ep12_tight_ab")')
    end = text.index('cell ("ep12_tight_ba")')
    cell = text[start:end]
    replacement = {'}timing(){ related_pin': '}timing() related_pin',
                   'timing(){ related_pin : "A";': 'timing(){',
                   'cell_rise ("del_1_3_3") {': 'rise_table ("del_1_3_3") {'}[cut]
    garbled = text[:start] + cell.replace(cut, replacement, 1) + text[end:]
    with pytest.raises(liberty.LibertyError, match=match):
        liberty.delays(garbled, "ep12_tight_ab")


def test_unclosed_group_on_one_line_fails():
    text = 'cell ("ep12_open") { pin ("Y") { timing () { related_pin : "A"; } timing () { '
    with pytest.raises(liberty.LibertyError, match="never closed"):
        liberty.delays(text, "ep12_open")
    with pytest.raises(liberty.LibertyError, match="a timing group is never closed"):
        liberty.groups("timing () { a }timing(){ b ", "timing", "ep12_open")


@pytest.mark.parametrize("text, bodies", [
    ("timing () { a }timing(){ bb }", [" a ", " bb "]),
    ("timing(){ bb } timing () { a }", [" bb ", " a "]),
    ("timing_sense : positive_unate; timing ( ) {}", [""]),
])
def test_groups_by_hand(text, bodies):
    assert liberty.groups(text, "timing", "hand") == bodies


def test_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.delays(COMPACT.read_text(), "ep12_none")


def test_readers_leave_out_the_test_cell():
    # The scan cell's test_cell repeats its pins, which must be read once
    from epstick import liberty as reader

    text = (Path(__file__).resolve().parent.parent / "lib" / "ep12__tt_025C_1v80.lib").read_text()
    whole = reader.block(text, 'cell ("ep12_sdfbbp_1")', "scan cell")
    assert "test_cell" in whole
    pins = [pin for pin, _, _ in reader.cell_pins(text, "ep12_sdfbbp_1")]
    print(f"pins read: {pins}")
    assert pins == ["D", "SCD", "SCE", "CLK", "SET_B", "RESET_B", "Q", "Q_N"]
    assert "test_cell" not in reader.cell_body(text, "ep12_sdfbbp_1")


def test_an_unclosed_test_cell_fails():
    from epstick import liberty as reader

    text = 'cell ("ep12_x") { area : 1; test_cell () { pin ("D") { direction : input; } }'
    with pytest.raises(reader.LibertyError, match="never closed"):
        reader.cell_body(text, "ep12_x")
