# Block checks: instances by master, reset and the function over all 65,536 input pairs

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from epstick import blockcheck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "block"
MODELS = ROOT / "verilog"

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


def test_reset_values_are_those_of_zero_operands():
    assert blockcheck.RESET == blockcheck.expected(0, 0)
    assert blockcheck.expected(*blockcheck.JUNK)[:3] == (1, 0, 1)


def test_flip_flops_are_found_by_their_source(tmp_path):
    assert blockcheck.flipflop_cells() == ["ep12_dfbbp_1"]
    (tmp_path / "ep12_inv_1.py").write_text('FUNCTION = {"Y": "!A"}\n')
    (tmp_path / "ep12_dfxtp_1.py").write_text('FLIPFLOP = {"next_state": "D"}\n')
    (tmp_path / "ep12_latch_1.py").write_text('# no FLIPFLOP = here\n')
    assert blockcheck.flipflop_cells(tmp_path) == ["ep12_dfxtp_1"]


def test_registers_are_counted_over_every_flip_flop_master():
    masters = {"ep12_dfbbp_1": 16, "ep12_sdfbbp_1": 3, "ep12_inv_1": 7}
    assert blockcheck.register_count(masters, ["ep12_dfbbp_1", "ep12_sdfbbp_1"]) == 19
    assert blockcheck.register_count(masters, ["ep12_sdfbbp_1", "ep12_dfbbp_1"]) == 19
    assert blockcheck.register_count(masters, ["ep12_dfbbp_1"]) == 16
    assert blockcheck.register_count({}, ["ep12_dfbbp_1"]) == 0


@pytest.mark.parametrize("case, reset_wrong, wrong", [
    ("parity_compare_good", 0, 0),
    ("parity_compare_swapped", 0, None),
    ("parity_compare_operands", 0, None),
    ("parity_compare_unregistered", 0, None),
    ("parity_compare_equal_cleared", 3, 0),
    ("parity_compare_version", 4, 65536),
    ("parity_compare_floating", 4, 65536),
])
def test_function_over_every_input(case, reset_wrong, wrong, tmp_path):
    print(f"simulating {case}")
    mismatches, output = blockcheck.simulate(CASES / f"{case}.v", MODELS, tmp_path)
    print(f"{case}: {mismatches} mismatches")
    assert f"reset mismatches = {reset_wrong}\n" in output
    assert "checked = 65536" in output
    if wrong is None:
        assert mismatches > reset_wrong
    else:
        assert mismatches == reset_wrong + wrong


def test_combinational_block_fails_to_compile(tmp_path):
    netlist = tmp_path / "combinational.v"
    netlist.write_text("module parity_compare (input [7:0] a, input [7:0] b, output parity,\n"
                       "  output equal, output greater, output [1:0] version);\n"
                       "  assign parity = ^a;\n  assign equal = a == b;\n"
                       "  assign greater = a > b;\n  assign version = 2'b01;\nendmodule\n")
    with pytest.raises(blockcheck.BlockError, match="iverilog failed"):
        blockcheck.simulate(netlist, MODELS, tmp_path / "work")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blockcheck.BlockError, match="no final netlist"):
        blockcheck.simulate(tmp_path / "none.v", MODELS, tmp_path)


def block_cells(registers=blockcheck.REGISTERS):
    # Every library cell once, and the flip-flop as often as the block has registers
    cells = blockcheck.library_cells()
    return cells + ["ep12_dfbbp_1"] * (registers - cells.count("ep12_dfbbp_1"))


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
    ("parity_compare_equal_cleared", 1),
])
def test_main_verdict(netlist, verdict, tmp_path, capsys):
    results = results_folder(tmp_path / "results", netlist, block_cells())
    code = blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")])
    output = capsys.readouterr().out
    print(f"{netlist}: exit {code}")
    print(output[-300:])
    assert code == verdict
    assert "checked = 65536" in output
    assert "registers = 19" in output
    assert ("reset mismatches = 0\n" in output and "\nmismatches = 0\n" in output) == (verdict == 0)


def test_main_fails_a_right_netlist_without_every_cell(tmp_path, capsys):
    cells = block_cells()
    results = results_folder(tmp_path / "results", "parity_compare_good", cells[1:])
    code = blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")])
    output = capsys.readouterr().out
    print(f"without {cells[0]}: exit {code}")
    assert code == 1
    assert f"fail: no instance of {cells[0]}" in output
    assert "mismatches = 0" in output


def test_main_fails_without_the_flip_flop(tmp_path, capsys):
    cells = [cell for cell in blockcheck.library_cells() if cell != "ep12_dfbbp_1"]
    results = results_folder(tmp_path / "results", "parity_compare_good", cells)
    code = blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")])
    output = capsys.readouterr().out
    print(f"without ep12_dfbbp_1: exit {code}")
    assert code == 1
    assert "fail: no instance of ep12_dfbbp_1" in output
    assert "registers = 0" in output


@pytest.mark.parametrize("registers, verdict", [(18, 1), (19, 0), (20, 1)])
def test_main_counts_the_registers(registers, verdict, tmp_path, capsys):
    results = results_folder(tmp_path / "results", "parity_compare_good", block_cells(registers))
    code = blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")])
    output = capsys.readouterr().out
    print(f"{registers} registers: exit {code}")
    assert code == verdict
    assert f"registers = {registers}" in output
    assert (f"fail: {registers} registers where the RTL has 19" in output) == bool(verdict)


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    results = results_folder(tmp_path / "results", "parity_compare_good", block_cells())
    (results / "6_final.v").unlink()
    assert blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")]) == 1
    assert "no final netlist" in capsys.readouterr().err
    assert blockcheck.main(["--results", str(tmp_path / "none"), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")]) == 1
    assert "no final DEF" in capsys.readouterr().err


def test_main_fails_on_a_garbled_netlist_or_no_models(tmp_path, capsys):
    results = results_folder(tmp_path / "results", "parity_compare_good", block_cells())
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


# Synthesis

def synthesize(tree):
    # block/synth.ys in a copy of the tree, on the committed tt Liberty
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    (tree / "build" / "block").mkdir(parents=True)
    os.symlink(ROOT / "lib", tree / "build" / "lib")
    print(f"mapping {tree / 'block'}")
    run = subprocess.run(["yosys", "-q", "-l", "synth.log", "-s", "block/synth.ys"], cwd=tree,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return tree / "build" / "block" / "parity_compare.mapped.v"


def test_mapped_block_passes_with_every_register_a_flip_flop(tmp_path):
    shutil.copytree(ROOT / "block", tmp_path / "block")
    netlist = synthesize(tmp_path)
    text = netlist.read_text()
    assert text.count("ep12_dfbbp_1 ") == blockcheck.REGISTERS
    assert "$_" not in text
    mismatches, output = blockcheck.simulate(netlist, MODELS, tmp_path / "work")
    print(output.strip().splitlines()[-4:])
    assert mismatches == 0


def test_planted_cleared_equal_register_fails(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch command is not installed")
    shutil.copytree(ROOT / "block", tmp_path / "block")
    patch = ROOT / "tests" / "faults" / "equal_register_cleared.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    netlist = synthesize(tmp_path)
    assert netlist.read_text().count("ep12_dfbbp_1 ") == blockcheck.REGISTERS
    mismatches, output = blockcheck.simulate(netlist, MODELS, tmp_path / "work")
    print(f"planted fault: {mismatches} mismatches")
    assert "reset mismatches = 3\n" in output
    assert mismatches == 3
