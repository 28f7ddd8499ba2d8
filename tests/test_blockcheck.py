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
