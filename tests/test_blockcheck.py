# Block checks: instances by master, reset, the scan chain and the function over all pairs

import os
import re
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
    assert blockcheck.flipflop_cells() == ["ep12_dfbbp_1", "ep12_sdfbbp_1"]
    (tmp_path / "ep12_inv_1.py").write_text('FUNCTION = {"Y": "!A"}\n')
    (tmp_path / "ep12_dfxtp_1.py").write_text('FLIPFLOP = {"next_state": "D"}\n')
    (tmp_path / "ep12_latch_1.py").write_text('# no FLIPFLOP = here\n')
    assert blockcheck.flipflop_cells(tmp_path) == ["ep12_dfxtp_1"]


FLIPFLOPS = ["ep12_dfbbp_1", "ep12_sdfbbp_1"]


def test_registers_are_counted_for_each_flip_flop_master():
    masters = {"ep12_dfbbp_1": 3, "ep12_sdfbbp_1": 16, "ep12_inv_1": 7}
    counts = blockcheck.register_counts(masters, FLIPFLOPS)
    assert counts == {"ep12_dfbbp_1": 3, "ep12_sdfbbp_1": 16}
    assert blockcheck.register_counts(masters, FLIPFLOPS[::-1]) == counts
    assert blockcheck.register_faults(counts) == []


@pytest.mark.parametrize("scan, plain, faults", [
    (15, 3, ["15 ep12_sdfbbp_1 where the RTL has 16"]),
    (17, 3, ["17 ep12_sdfbbp_1 where the RTL has 16"]),
    (16, 2, ["2 ep12_dfbbp_1 where the RTL has 3"]),
    (16, 4, ["4 ep12_dfbbp_1 where the RTL has 3"]),
    (17, 2, ["2 ep12_dfbbp_1 where the RTL has 3", "17 ep12_sdfbbp_1 where the RTL has 16"]),
    (15, 4, ["4 ep12_dfbbp_1 where the RTL has 3", "15 ep12_sdfbbp_1 where the RTL has 16"]),
    (19, 0, ["0 ep12_dfbbp_1 where the RTL has 3", "19 ep12_sdfbbp_1 where the RTL has 16"]),
    (0, 19, ["19 ep12_dfbbp_1 where the RTL has 3", "0 ep12_sdfbbp_1 where the RTL has 16"]),
])
def test_each_master_count_must_match(scan, plain, faults):
    counts = blockcheck.register_counts({"ep12_sdfbbp_1": scan, "ep12_dfbbp_1": plain}, FLIPFLOPS)
    print(f"{scan} scan and {plain} plain registers: {blockcheck.register_faults(counts)}")
    assert sum(counts.values()) == scan + plain
    assert blockcheck.register_faults(counts) == faults


def test_a_master_the_rtl_needs_is_counted_without_a_source():
    counts = blockcheck.register_counts({"ep12_dfbbp_1": 3}, ["ep12_dfbbp_1"])
    assert counts == {"ep12_dfbbp_1": 3, "ep12_sdfbbp_1": 0}
    assert blockcheck.register_faults(counts) == ["0 ep12_sdfbbp_1 where the RTL has 16"]


def test_another_flip_flop_master_is_a_fault():
    masters = {"ep12_dfbbp_1": 3, "ep12_sdfbbp_1": 16, "ep12_dfxtp_1": 1}
    counts = blockcheck.register_counts(masters, FLIPFLOPS + ["ep12_dfxtp_1"])
    assert blockcheck.register_faults(counts) == ["1 ep12_dfxtp_1 where the RTL has 0"]


# Scan chain

def test_scan_pattern_enters_and_leaves_sixteen_edges_apart():
    cycles = blockcheck.scan_cycles()
    pattern = blockcheck.pattern_bits()
    assert len(pattern) == 48 and 0 in pattern and 1 in pattern
    assert pattern[:8] == [1, 0, 0, 1, 1, 1, 1, 0]
    shift = cycles[:48 + 15]
    assert all(scan_en == 1 for scan_en, *_ in shift)
    assert [scan_in for _, scan_in, *_ in shift] == pattern + [0] * 15
    assert [scan_out for *_, scan_out in shift] == [0] * 15 + pattern
    assert pattern[1:] + [0] != pattern and [0] + pattern[:-1] != pattern


def test_scan_order_words_leave_b7_first():
    cycles = blockcheck.scan_cycles()
    assert len(cycles) == 48 + 15 + 4 * 16
    unload = cycles[48 + 15:]
    for index, word in enumerate((0xAAAA, 0xCCCC, 0xF0F0, 0xFF00)):
        block = unload[16 * index:16 * (index + 1)]
        assert block[0][:4] == (0, 1, word & 0xFF, word >> 8)
        assert all(scan_en == 1 and scan_in == 0 for scan_en, scan_in, *_ in block[1:])
        assert [scan_out for *_, scan_out in block] == [(word >> bit) & 1 for bit in range(15, -1, -1)]


def test_scan_order_words_tell_every_two_positions_apart():
    for first in range(16):
        for second in range(first + 1, 16):
            assert any((word >> first & 1) != (word >> second & 1)
                       for word in blockcheck.ORDER_WORDS), (first, second)


def test_scan_chain_runs_from_a0_to_b7():
    assert len(blockcheck.CHAIN) == 16
    assert blockcheck.CHAIN[0] == "a_q[0]" and blockcheck.CHAIN[7] == "a_q[7]"
    assert blockcheck.CHAIN[8] == "b_q[0]" and blockcheck.CHAIN[-1] == "b_q[7]"


def test_scan_vectors_pack_every_field(tmp_path):
    assert blockcheck.pack_scan((1, 0, 0, 0, 0)) == 1 << 18
    assert blockcheck.pack_scan((0, 1, 0, 0, 0)) == 1 << 17
    assert blockcheck.pack_scan((0, 0, 0x80, 0, 0)) == 1 << 16
    assert blockcheck.pack_scan((0, 0, 0, 0x80, 0)) == 1 << 8
    assert blockcheck.pack_scan((0, 0, 0, 0, 1)) == 1
    assert blockcheck.scan_vectors(tmp_path / "scan.hex") == 127
    assert len((tmp_path / "scan.hex").read_text().split()) == 127


RESULT = """reset checked = 4
reset mismatches = 1
scan checked = 127
scan mismatches = 2
checked = 65536
mismatches = 3
"""


def test_counts_are_read_and_added():
    assert blockcheck.read_counts(RESULT, 0, 65536, 127) == 6


@pytest.mark.parametrize("output, returncode, message", [
    (RESULT, 1, "printed no result"),
    (RESULT.replace("scan checked = 127\n", ""), 0, "printed no result"),
    (RESULT.replace("scan mismatches = 2", "scan mismatches = x"), 0, "printed no result"),
    ("", 0, "printed no result"),
    (RESULT.replace("scan checked = 127", "scan checked = 126"), 0, "126 of 127 scan cycles"),
    (RESULT.replace("scan checked = 127", "scan checked = 128"), 0, "128 of 127 scan cycles"),
    (RESULT.replace("checked = 65536", "checked = 65535"), 0, "65535 of 65536 vectors"),
    (RESULT.replace("reset checked = 4", "reset checked = 3"), 0, "reset 3 times"),
])
def test_unfinished_or_garbled_simulation_fails(output, returncode, message):
    with pytest.raises(blockcheck.BlockError, match=message):
        blockcheck.read_counts(output, returncode, 65536, 127)


# Simulation

@pytest.mark.parametrize("case, reset_wrong, scan_wrong, wrong", [
    ("parity_compare_good", 0, 0, 0),
    ("parity_compare_swapped", 0, 0, None),
    ("parity_compare_operands", 0, None, None),
    ("parity_compare_unregistered", 1, 0, None),
    ("parity_compare_equal_cleared", 3, 0, 0),
    ("parity_compare_version", 4, 0, 65536),
    ("parity_compare_floating", 4, 0, 65536),
    ("parity_compare_scan_order", 0, 2, 0),
    ("parity_compare_scan_broken", 0, None, 0),
    ("parity_compare_scan_short", 0, None, 0),
    ("parity_compare_scan_long", 0, None, 0),
])
def test_function_over_every_input(case, reset_wrong, scan_wrong, wrong, tmp_path):
    print(f"simulating {case}")
    mismatches, output = blockcheck.simulate(CASES / f"{case}.v", MODELS, tmp_path)
    print(f"{case}: {mismatches} mismatches")
    assert f"reset mismatches = {reset_wrong}\n" in output
    assert "scan checked = 127\n" in output
    assert "\nchecked = 65536\n" in output
    counts = blockcheck.read_counts(output, 0, 65536, 127)
    assert counts == mismatches
    scan = int(re.search(r"^scan mismatches = (\d+)$", output, re.M).group(1))
    pairs = int(re.search(r"^mismatches = (\d+)$", output, re.M).group(1))
    if scan_wrong is None:
        assert scan > 0
    else:
        assert scan == scan_wrong
    if wrong is None:
        assert pairs > 0
    else:
        assert pairs == wrong
    assert mismatches == reset_wrong + scan + pairs


def test_block_without_scan_ports_fails_to_compile(tmp_path):
    with pytest.raises(blockcheck.BlockError, match="iverilog failed"):
        blockcheck.simulate(CASES / "parity_compare_no_scan.v", MODELS, tmp_path)


def test_combinational_block_fails_to_compile(tmp_path):
    netlist = tmp_path / "combinational.v"
    netlist.write_text("module parity_compare (input [7:0] a, input [7:0] b, output parity,\n"
                       "  output equal, output greater, output [1:0] version);\n"
                       "  assign parity = ^a;\n  assign equal = a == b;\n"
                       "  assign greater = a > b;\n  assign version = 2'b01;\nendmodule\n")
    with pytest.raises(blockcheck.BlockError, match="iverilog failed"):
        blockcheck.simulate(netlist, MODELS, tmp_path / "work")


def test_simulation_past_its_time_fails():
    with pytest.raises(blockcheck.BlockError, match="sleep ran past 0.2 s"):
        blockcheck.run_tool(["sleep", "5"], timeout=0.2)
    assert blockcheck.run_tool(["true"], timeout=5).returncode == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blockcheck.BlockError, match="no final netlist"):
        blockcheck.simulate(tmp_path / "none.v", MODELS, tmp_path)


def block_cells(scan=16, plain=3):
    # Every library cell once, and each flip-flop master as often as the block has its registers
    cells = [cell for cell in blockcheck.library_cells() if cell not in FLIPFLOPS]
    return cells + ["ep12_sdfbbp_1"] * scan + ["ep12_dfbbp_1"] * plain


def results_folder(path, netlist, cells):
    # A flow's results folder: a final DEF of the given masters and a final netlist
    path.mkdir()
    write_def(path / "6_final.def", cells)
    (path / "6_final.v").write_text((CASES / f"{netlist}.v").read_text())
    return path


def run_main(results, tmp_path, capsys):
    code = blockcheck.main(["--results", str(results), "--models", str(MODELS),
                            "--work", str(tmp_path / "work")])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("netlist, verdict", [
    ("parity_compare_good", 0),
    ("parity_compare_swapped", 1),
    ("parity_compare_version", 1),
    ("parity_compare_equal_cleared", 1),
    ("parity_compare_scan_order", 1),
    ("parity_compare_scan_broken", 1),
])
def test_main_verdict(netlist, verdict, tmp_path, capsys):
    results = results_folder(tmp_path / "results", netlist, block_cells())
    code, output = run_main(results, tmp_path, capsys)
    print(f"{netlist}: exit {code}")
    print(output[-300:])
    assert code == verdict
    assert "scan chain of 16: scan_in, a_q[0], " in output
    assert "scan checked = 127" in output
    assert "\nchecked = 65536" in output
    assert "registers by master: ep12_dfbbp_1 = 3, ep12_sdfbbp_1 = 16\n" in output
    clean = all(f"{name} = 0\n" in output for name in ("reset mismatches", "scan mismatches",
                                                       "\nmismatches"))
    assert clean == (verdict == 0)


def test_main_fails_a_right_netlist_without_every_cell(tmp_path, capsys):
    cells = block_cells()
    results = results_folder(tmp_path / "results", "parity_compare_good", cells[1:])
    code, output = run_main(results, tmp_path, capsys)
    print(f"without {cells[0]}: exit {code}")
    assert code == 1
    assert f"fail: no instance of {cells[0]}" in output
    assert "\nmismatches = 0" in output


def test_main_fails_with_every_register_a_scan_flip_flop(tmp_path, capsys):
    results = results_folder(tmp_path / "results", "parity_compare_good", block_cells(19, 0))
    code, output = run_main(results, tmp_path, capsys)
    print(f"19 ep12_sdfbbp_1: exit {code}")
    assert code == 1
    assert "fail: no instance of ep12_dfbbp_1" in output
    assert "fail: 0 ep12_dfbbp_1 where the RTL has 3" in output
    assert "fail: 19 ep12_sdfbbp_1 where the RTL has 16" in output


@pytest.mark.parametrize("scan, plain, verdict", [
    (15, 3, 1), (16, 3, 0), (17, 3, 1), (16, 2, 1), (16, 4, 1),
])
def test_main_counts_each_flip_flop_master(scan, plain, verdict, tmp_path, capsys):
    results = results_folder(tmp_path / "results", "parity_compare_good", block_cells(scan, plain))
    code, output = run_main(results, tmp_path, capsys)
    print(f"{scan} ep12_sdfbbp_1 and {plain} ep12_dfbbp_1: exit {code}")
    assert code == verdict
    assert f"registers by master: ep12_dfbbp_1 = {plain}, ep12_sdfbbp_1 = {scan}\n" in output
    assert (" where the RTL has " in output) == bool(verdict)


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


def scan_links(text):
    # SCD of each ep12_sdfbbp_1 in a mapped netlist, by the net on its Q
    links = {}
    for body in re.findall(r"ep12_sdfbbp_1 \S+\s*\((.*?)\);", text, re.S):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))
        links[pins["Q"]] = pins["SCD"]
    return links


def test_mapped_block_passes_with_every_register_a_flip_flop(tmp_path):
    shutil.copytree(ROOT / "block", tmp_path / "block")
    netlist = synthesize(tmp_path)
    text = netlist.read_text()
    assert text.count("ep12_sdfbbp_1 ") == 16
    assert text.count("ep12_dfbbp_1 ") == 3
    assert "$_" not in text
    links = scan_links(text)
    chain = ["scan_in"] + blockcheck.CHAIN[:-1] + ["scan_out"]
    assert links == {chain[index + 1]: chain[index] for index in range(16)}
    mismatches, output = blockcheck.simulate(netlist, MODELS, tmp_path / "work")
    print(output.strip().splitlines()[-6:])
    assert mismatches == 0


def test_mapping_without_the_scan_techmap_fails(tmp_path):
    shutil.copytree(ROOT / "block", tmp_path / "block")
    script = tmp_path / "block" / "synth.ys"
    text = script.read_text()
    assert "techmap -map block/scanflops.v" in text
    script.write_text(text.replace("techmap -map block/scanflops.v", "# techmap -map block/scanflops.v"))
    (tmp_path / "build" / "block").mkdir(parents=True)
    os.symlink(ROOT / "lib", tmp_path / "build" / "lib")
    run = subprocess.run(["yosys", "-q", "-s", "block/synth.ys"], cwd=tmp_path,
                         capture_output=True, text=True)
    print(f"without the scan techmap: exit {run.returncode}")
    assert run.returncode != 0
    assert "Assertion failed" in run.stdout + run.stderr


def test_planted_cleared_equal_register_fails(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch command is not installed")
    shutil.copytree(ROOT / "block", tmp_path / "block")
    patch = ROOT / "tests" / "faults" / "equal_register_cleared.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    netlist = synthesize(tmp_path)
    assert netlist.read_text().count("ep12_dfbbp_1 ") == 3
    mismatches, output = blockcheck.simulate(netlist, MODELS, tmp_path / "work")
    print(f"planted fault: {mismatches} mismatches")
    assert "reset mismatches = 3\n" in output
    assert mismatches == 3
