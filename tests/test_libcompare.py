# Comparing two Liberty files

import subprocess
import sys
from pathlib import Path

import pytest

from epstick import libcompare
from epstick.liberty import LibertyError, closing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "libcompare"
COMBINATIONAL = (CASES / "a21oi.lib").read_text()
FLIP_FLOP = (CASES / "dfbbp.lib").read_text()
COMMITTED = [ROOT / "lib" / "ep12__tt_025C_1v80.lib", ROOT / "lib" / "ep12__ss_100C_1v60.lib"]

ARC = "ep12_a21oi_1/Y/timing(A1,negative_unate)"
POWER = "ep12_a21oi_1/Y/internal_power(A1)"
SETUP = "ep12_dfbbp_1/D/timing(CLK,setup_rising)"
PULSE = "ep12_dfbbp_1/CLK/timing(CLK,min_pulse_width)"


def replaced(text, old, new, after=""):
    # Replace the first old that follows the anchor
    position = text.index(old, text.index(after))
    return text[:position] + new + text[position + len(old):]


def without_group(text, head, after=""):
    # Cut the group that starts with head, with its own lines
    start = text.index(head, text.index(after))
    end = closing(text, text.index("{", start), head)
    return text[:text.rindex("\n", 0, start) + 1] + text[end + 2:]


def failing(new, old):
    entries = libcompare.compare(new, old)
    failures = libcompare.summarize(entries).failures
    for entry in failures:
        print(f"fail: {entry.place} old {entry.old!r} new {entry.new!r}")
    return {entry.place: entry for entry in failures}


@pytest.mark.parametrize("text", [COMBINATIONAL, FLIP_FLOP], ids=["a21oi", "dfbbp"])
def test_identical_files_pass(text):
    entries = libcompare.compare(text, text)
    summary = libcompare.summarize(entries)
    print(f"{len(entries)} entries compared")
    assert len(entries) > 400
    assert summary == libcompare.Summary([], 0.0, "", 0.0, "", 0.0, "")


@pytest.mark.parametrize("text, old, scale, shift, place, kind, fails", [
    # 1 ps is the larger allowance on a 70 ps slew and a -9 ps setup time
    (COMBINATIONAL, "0.0701691000", 1, 0.00099, f"{ARC}/rise_transition[0,0]", "time", False),
    (COMBINATIONAL, "0.0701691000", 1, 0.00101, f"{ARC}/rise_transition[0,0]", "time", True),
    (COMBINATIONAL, "0.0701691000", 1, -0.00101, f"{ARC}/rise_transition[0,0]", "time", True),
    (FLIP_FLOP, "-0.0090000000", 1, -0.00099, f"{SETUP}/rise_constraint[0,0]", "time", False),
    (FLIP_FLOP, "-0.0090000000", 1, -0.00101, f"{SETUP}/rise_constraint[0,0]", "time", True),

    # 1% is the larger allowance on a 2.83 ns delay and a 2.30 ns pulse width
    (COMBINATIONAL, "2.8286900000", 1.0099, 0, f"{ARC}/cell_rise[0,6]", "time", False),
    (COMBINATIONAL, "2.8286900000", 1.0101, 0, f"{ARC}/cell_rise[0,6]", "time", True),
    (COMBINATIONAL, "2.8286900000", 0.9899, 0, f"{ARC}/cell_rise[0,6]", "time", True),
    (FLIP_FLOP, "2.2995000000", 1.0099, 0, f"{PULSE}/rise_constraint[2]", "time", False),
    (FLIP_FLOP, "2.2995000000", 1.0101, 0, f"{PULSE}/rise_constraint[2]", "time", True),

    # 1% is the larger allowance on a 13.8 fJ energy
    (COMBINATIONAL, "0.0137622780", 1.0099, 0, f"{POWER}/rise_power[0,0]", "energy", False),
    (COMBINATIONAL, "0.0137622780", 1.0101, 0, f"{POWER}/rise_power[0,0]", "energy", True),
    (COMBINATIONAL, "0.0137622780", 0.9899, 0, f"{POWER}/rise_power[0,0]", "energy", True),

    # 0.03 fJ is the larger allowance on a 1.6 fJ energy
    (COMBINATIONAL, "0.0016003584", 1, 0.0000299, f"{POWER}/fall_power[4,0]", "energy", False),
    (COMBINATIONAL, "0.0016003584", 1, -0.0000301, f"{POWER}/fall_power[4,0]", "energy", True),
    (COMBINATIONAL, "0.0016003584", 1, 0.0000301, f"{POWER}/fall_power[4,0]", "energy", True),

    # Capacitances and leakage have no floor
    (COMBINATIONAL, "0.0025404111", 0.9901, 0, "ep12_a21oi_1/A1/capacitance", "other", False),
    (COMBINATIONAL, "0.0025404111", 0.9899, 0, "ep12_a21oi_1/A1/capacitance", "other", True),
    (COMBINATIONAL, "0.0002277900", 1.0101, 0,
     "ep12_a21oi_1/leakage_power(!A1&!A2&!B1)/value", "other", True),
    (FLIP_FLOP, "0.0259398000", 1.0101, 0,
     "ep12_dfbbp_1/CLK/internal_power(!D&SET_B&RESET_B)/rise_power[0]", "energy", True),
])
def test_limits(text, old, scale, shift, place, kind, fails):
    assert text.count(old) == 1
    new = f"{float(old) * scale + shift:.10f}"
    entries = {entry.place: entry for entry in libcompare.compare(replaced(text, old, new), text)}
    entry = entries[place]
    print(f"{place}: {entry.old} to {entry.new}, {entry.share:.4%}, "
          f"{abs(entry.difference) * 1000:.4f} ps or fJ, fails {entry.fails}")
    assert (entry.old, entry.new, entry.kind, entry.fails) == (float(old), float(new), kind, fails)
    assert [other.place for other in entries.values() if other.fails] == ([place] if fails else [])


@pytest.mark.parametrize("larger", ["0.0907436000", "0.0957769000"])
def test_largest_difference_in_either_order(larger):
    # Move two delays by 0.5 ps and 0.8 ps, the larger change on each in turn
    points = {"0.0907436000": f"{ARC}/cell_rise[0,0]", "0.0957769000": f"{ARC}/cell_rise[1,0]"}
    text = COMBINATIONAL
    for old in points:
        text = replaced(text, old, f"{float(old) + (0.0008 if old == larger else 0.0005):.10f}")
    summary = libcompare.summarize(libcompare.compare(text, COMBINATIONAL))
    print(summary)
    assert summary.failures == []
    assert summary.share == pytest.approx(0.0008 / float(larger))
    assert summary.share_place == points[larger]
    assert summary.picoseconds == pytest.approx(0.8)
    assert summary.time_place == points[larger]


def test_largest_share_and_largest_time_are_kept_apart():
    # Move an energy by 0.9% and a delay by 0.5 ps, which is a smaller share
    text = replaced(COMBINATIONAL, "0.0137622780", f"{0.013762278 * 1.009:.10f}")
    text = replaced(text, "2.8286900000", "2.8291900000")
    summary = libcompare.summarize(libcompare.compare(text, COMBINATIONAL))
    print(summary)
    assert summary.failures == []
    assert (summary.share_place, summary.time_place) == (f"{POWER}/rise_power[0,0]",
                                                         f"{ARC}/cell_rise[0,6]")
    assert summary.share == pytest.approx(0.009, rel=1e-6)
    assert summary.picoseconds == pytest.approx(0.5)


def both_cells():
    # Add the flip-flop cell to the a21oi file
    cell = FLIP_FLOP[FLIP_FLOP.index('    cell ("ep12_dfbbp_1")'):FLIP_FLOP.rindex("}")]
    return COMBINATIONAL[:COMBINATIONAL.rindex("}")] + cell + "}\n"


def test_missing_and_extra_cell_fail_once():
    assert failing(COMBINATIONAL, both_cells()).keys() == {"ep12_dfbbp_1"}
    extra = failing(both_cells(), COMBINATIONAL)["ep12_dfbbp_1"]
    assert (extra.old, extra.new) == (None, "cell group")


def test_missing_table_fails_once():
    text = without_group(COMBINATIONAL, 'fall_power ("power_7_7")')
    missing = failing(text, COMBINATIONAL)
    assert missing.keys() == {f"{POWER}/fall_power"}
    assert (missing[f"{POWER}/fall_power"].old, missing[f"{POWER}/fall_power"].new) == (
        "7x7 table", None)


def test_missing_pin_and_leakage_state_fail():
    text = without_group(FLIP_FLOP, 'pin ("Q_N")')
    text = without_group(text, "leakage_power ()")
    assert failing(text, FLIP_FLOP).keys() == {
        "ep12_dfbbp_1/Q_N", "ep12_dfbbp_1/leakage_power(!D&!CLK&!SET_B&!RESET_B&!Q&!Q_N)"}


def test_extra_group_fails():
    start = FLIP_FLOP.index("            timing () {", FLIP_FLOP.index('pin ("D")'))
    end = closing(FLIP_FLOP, FLIP_FLOP.index("{", start), "setup") + 2
    copy = FLIP_FLOP[start:end].replace("setup_rising", "setup_falling")
    text = FLIP_FLOP[:end] + copy + FLIP_FLOP[end:]
    extra = failing(text, FLIP_FLOP)
    assert extra.keys() == {"ep12_dfbbp_1/D/timing(CLK,setup_falling)"}
    assert extra["ep12_dfbbp_1/D/timing(CLK,setup_falling)"].new == "timing group"


def test_changed_key_fails_as_missing_and_extra():
    text = replaced(COMBINATIONAL, "negative_unate", "positive_unate")
    assert failing(text, COMBINATIONAL).keys() == {
        ARC, "ep12_a21oi_1/Y/timing(A1,positive_unate)"}


@pytest.mark.parametrize("anchor, place", [
    ('timing_type : "setup_rising"', f"{SETUP}/rise_constraint/index_1"),
    ('lu_table_template ("constraint_3_3")', "lu_table_template(constraint_3_3)/index_1"),
])
def test_changed_index_fails(anchor, place):
    text = replaced(FLIP_FLOP, "0.1220000000", "0.1230000000", anchor)
    assert failing(text, FLIP_FLOP).keys() == {place}


def test_table_of_another_size_fails():
    text = replaced(FLIP_FLOP, '"0.0100000000, 0.1220000000, 1.5000000000"',
                    '"0.0100000000, 0.1220000000"', 'timing_type : "min_pulse_width"')
    text = replaced(text, '"0.3470000000, 0.3490000000, 2.2995000000"',
                    '"0.3470000000, 0.3490000000"')
    failures = failing(text, FLIP_FLOP)
    assert failures.keys() == {f"{PULSE}/rise_constraint", f"{PULSE}/rise_constraint/index_1"}
    assert failures[f"{PULSE}/rise_constraint"].new == "1x2 table"


@pytest.mark.parametrize("new", ["0.01x", "nan", "inf", "-1e999", "0.0907 436", ""])
@pytest.mark.parametrize("side", ["new", "old"])
def test_garbled_value_fails(new, side):
    garbled = replaced(COMBINATIONAL, "0.0907436000", new)
    pair = (garbled, COMBINATIONAL) if side == "new" else (COMBINATIONAL, garbled)
    entry = failing(*pair)[f"{ARC}/cell_rise[0,0]"]
    assert (entry.new if side == "new" else entry.old) == new.strip()


def test_garbled_scalar_fails_even_when_both_agree():
    text = replaced(COMBINATIONAL, "0.0025404111", "0.0025404111x")
    entry = failing(text, text)["ep12_a21oi_1/A1/capacitance"]
    assert (entry.old, entry.new) == ("0.0025404111x", "0.0025404111x")


@pytest.mark.parametrize("old, new, match", [
    ("0.1220000000", "0.12x", "index_1 holds a garbled number"),
    ("0.3470000000, ", "", "has 1x2 values for indices of 1x3"),
    ('pin ("CLK")', 'pin ("D")', "ep12_dfbbp_1/D appears twice"),
    ('direction : "input";', "direction : input value;",
     "new line 217: cannot read 'direction : input value;'"),
    ('clock : "true";', 'clock : "true"; }', "new line 559: cannot read '}'"),
])
def test_unreadable_text_raises(old, new, match):
    text = replaced(FLIP_FLOP, old, new, 'pin ("CLK")')
    with pytest.raises(LibertyError, match=match) as error:
        libcompare.compare(text, FLIP_FLOP)
    print(error.value)


def test_unclosed_and_stray_text_raise():
    with pytest.raises(LibertyError, match="library group is never closed"):
        libcompare.compare(FLIP_FLOP[:FLIP_FLOP.rindex("}")], FLIP_FLOP)
    with pytest.raises(LibertyError, match="one library group and nothing else"):
        libcompare.compare(FLIP_FLOP + "area : 1;\n", FLIP_FLOP)


def run_main(capsys, *paths):
    capsys.readouterr()
    code = libcompare.main([str(path) for path in paths])
    output = capsys.readouterr().out
    print(f"exit {code}\n{output}")
    return code, output


def test_main_verdicts(tmp_path, capsys):
    old = CASES / "a21oi.lib"
    slower = tmp_path / "slower.lib"
    slower.write_text(replaced(COMBINATIONAL, "2.8286900000", "2.8600000000"))

    code, output = run_main(capsys, old, old)
    assert code == 0
    assert "entries compared = " in output and "failures = 0" in output
    assert output.endswith("pass\n")

    code, output = run_main(capsys, slower, old, old, old)
    assert code == 1
    assert f"fail: {ARC}/cell_rise[0,6] (time) old 2.82869, new 2.86" in output
    assert f"largest time difference = 31.310 ps at {ARC}/cell_rise[0,6]" in output
    assert output.count("failures = 0") == 1 and output.endswith("fail\n")


def test_main_fails_on_a_missing_or_unreadable_file(tmp_path, capsys):
    old = CASES / "a21oi.lib"
    code, output = run_main(capsys, tmp_path / "none.lib", old)
    assert code == 1
    assert "fail: unreadable" in output and "none.lib" in output

    garbled = tmp_path / "garbled.lib"
    garbled.write_text(COMBINATIONAL.replace("area : 7.5072;", "area : 7.5 072;"))
    code, output = run_main(capsys, old, garbled)
    assert code == 1
    assert "fail: unreadable, old line" in output


def test_main_takes_files_in_pairs(capsys):
    with pytest.raises(SystemExit) as exit_code:
        libcompare.main([str(CASES / "a21oi.lib")])
    assert exit_code.value.code == 2


def test_committed_libraries():
    # Run the command on each committed Liberty against itself, then on one corner against the other
    same = [str(path) for path in COMMITTED for _ in range(2)]
    result = subprocess.run([sys.executable, "-m", "epstick.libcompare", *same], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.count("failures = 0") == 2

    crossed = subprocess.run([sys.executable, "-m", "epstick.libcompare",
                              *map(str, COMMITTED)], cwd=ROOT, capture_output=True, text=True)
    print(crossed.stdout[-400:])
    assert crossed.returncode == 1
    assert "fail: nom_voltage (other) old 1.6, new 1.8" in crossed.stdout
