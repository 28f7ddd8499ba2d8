# Block checks: instances by master and the function over all 65,536 input pairs

from pathlib import Path

import pytest

from epstick import blockcheck

CASES = Path(__file__).parent / "cases" / "block"
MODELS = Path(__file__).resolve().parent.parent / "verilog"

DEF = """VERSION 5.8 ;
DESIGN parity_compare ;
COMPONENTS {count} ;
{rows}END COMPONENTS
END DESIGN
"""


def write_def(path, masters):
    rows = "".join(f"    - u{index} {master} + PLACED ( 0 0 ) N ;\n"
                   for index, master in enumerate(masters))
    path.write_text(DEF.format(count=len(masters), rows=rows))
    return path


def test_masters_are_counted(tmp_path):
    path = write_def(tmp_path / "a.def", ["ep12_inv_1", "ep12_tap", "ep12_inv_1"])
    assert blockcheck.def_masters(path) == {"ep12_inv_1": 2, "ep12_tap": 1}


def test_cell_without_instance_is_missing():
    masters = {"ep12_inv_1": 3, "ep12_tap": 1}
    assert blockcheck.missing_cells(masters, ["ep12_inv_1", "ep12_tap", "ep12_tie"]) == ["ep12_tie"]
    assert blockcheck.missing_cells(masters, ["ep12_tap", "ep12_inv_1"]) == []


def test_garbled_def_fails(tmp_path):
    path = tmp_path / "b.def"
    path.write_text(DEF.format(count=5, rows="    - u0 ep12_inv_1 ;\n"))
    with pytest.raises(blockcheck.BlockError, match="says 5"):
        blockcheck.def_masters(path)
    path.write_text("VERSION 5.8 ;\n")
    with pytest.raises(blockcheck.BlockError, match="no COMPONENTS"):
        blockcheck.def_masters(path)
    with pytest.raises(blockcheck.BlockError, match="no final DEF"):
        blockcheck.def_masters(tmp_path / "none.def")


def test_expected_values_by_hand():
    assert blockcheck.expected(0b1011_0001, 0b1011_0001) == (0, 1, 0, 1)
    assert blockcheck.expected(0b0000_0111, 0b0000_1000) == (1, 0, 0, 1)
    assert blockcheck.expected(0xFF, 0x00) == (0, 0, 1, 1)


@pytest.mark.parametrize("case, wrong", [
    ("parity_compare_good", 0),
    ("parity_compare_swapped", None),
    ("parity_compare_version", 65536),
    ("parity_compare_floating", 65536),
])
def test_function_over_every_input(case, wrong, tmp_path):
    mismatches, _ = blockcheck.simulate(CASES / f"{case}.v", MODELS, tmp_path)
    print(f"{case}: {mismatches} mismatches")
    if wrong is None:
        assert mismatches > 0
    else:
        assert mismatches == wrong


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blockcheck.BlockError, match="no final netlist"):
        blockcheck.simulate(tmp_path / "none.v", MODELS, tmp_path)


def results_folder(path, netlist, cells):
    # A flow's results folder: a final DEF of the given masters and a final netlist
    path.mkdir()
    write_def(path / "6_final.def", cells)
    (path / "6_final.v").write_text((CASES / f"{netlist}.v").read_text())
    return path


@pytest.mark.parametrize("netlist, verdict", [
    ("parity_compare_good", 0),
    ("parity_compare_swapped", 1),
    ("parity_compare_version", 1),
])
def test_main_verdict(netlist, verdict, tmp_path, capsys):
    results = results_folder(tmp_path / "results", netlist, blockcheck.library_cells())
    code = blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")])
    output = capsys.readouterr().out
    print(f"{netlist}: exit {code}")
    print(output[-300:])
    assert code == verdict
    assert "checked = 65536" in output
    assert ("mismatches = 0" in output) == (verdict == 0)


def test_main_fails_a_right_netlist_without_every_cell(tmp_path, capsys):
    cells = blockcheck.library_cells()
    results = results_folder(tmp_path / "results", "parity_compare_good", cells[1:])
    code = blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")])
    output = capsys.readouterr().out
    print(f"without {cells[0]}: exit {code}")
    assert code == 1
    assert f"fail: no instance of {cells[0]}" in output
    assert "mismatches = 0" in output


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    results = results_folder(tmp_path / "results", "parity_compare_good", blockcheck.library_cells())
    (results / "6_final.v").unlink()
    assert blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")]) == 1
    assert "no final netlist" in capsys.readouterr().err
    assert blockcheck.main(["--results", str(tmp_path / "none"), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")]) == 1
    assert "no final DEF" in capsys.readouterr().err


def test_main_fails_on_a_garbled_netlist_or_no_models(tmp_path, capsys):
    results = results_folder(tmp_path / "results", "parity_compare_good", blockcheck.library_cells())
    empty = tmp_path / "empty"
    empty.mkdir()
    assert blockcheck.main(["--results", str(results), "--models", str(empty),
                            "--work", str(tmp_path / "work")]) == 1
    assert f"{empty}: no ep12 Verilog models" in capsys.readouterr().err
    (results / "6_final.v").write_text("module parity_compare (input [7:0] a;\n")
    assert blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")]) == 1
    error = capsys.readouterr().err
    print(error.strip().splitlines()[0])
    assert "iverilog failed" in error
