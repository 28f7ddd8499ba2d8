# Flip-flop models under Icarus

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from epstick import verilog
from epstick.build import BuildError, CellSource

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "verilog"
CELL = ROOT / "cells" / "ep12_dfbbp_1.py"

TESTBENCH = """`timescale 1ns / 1ps
`define CHECK(name) #1 $display("check %0s %b %b", name, Q, Q_N);
module testbench;
  reg D, CLK, SET_B, RESET_B;
  wire Q, Q_N;
  wire VDD = 1'b1, VSS = 1'b0, VPB = 1'b1, VNB = 1'b0;

  ep12_dfbbp_1 dut (.D(D), .CLK(CLK), .SET_B(SET_B), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N),
                    .VDD(VDD), .VSS(VSS), .VPB(VPB), .VNB(VNB));

  initial begin
    D = 0; CLK = 0; SET_B = 1; RESET_B = 1;
    #5 CLK = 1;                      `CHECK("capture_0")
    #5 D = 1; #5 CLK = 0;            `CHECK("falling_edge_keeps_0")
    #5 CLK = 1;                      `CHECK("capture_1")
    #5 D = 0; #5 CLK = 0;            `CHECK("falling_edge_keeps_1")
    #5 RESET_B = 0;                  `CHECK("reset")
    #5 D = 1; #5 CLK = 1;            `CHECK("reset_holds_against_clock")
    #5 CLK = 0; #5 RESET_B = 1;      `CHECK("reset_released")
    #5 SET_B = 0;                    `CHECK("set")
    #5 D = 0; #5 CLK = 1;            `CHECK("set_holds_against_clock")
    #5 CLK = 0; #5 SET_B = 1;        `CHECK("set_released")
    #5 RESET_B = 0; #5 SET_B = 0;    `CHECK("both_low_after_reset")
    #5 RESET_B = 1;                  `CHECK("release_reset_b")
    #5 RESET_B = 0;                  `CHECK("both_low_after_set")
    #5 SET_B = 1;                    `CHECK("release_set_b")
    #5 RESET_B = 1; D = 1; #5 CLK = 1; `CHECK("capture_after_both")
  end
endmodule
"""

# Q and Q_N after each step, with both low given by clear_preset_var1 and var2
EXPECTED = {
    "capture_0": "01",
    "falling_edge_keeps_0": "01",
    "capture_1": "10",
    "falling_edge_keeps_1": "10",
    "reset": "01",
    "reset_holds_against_clock": "01",
    "reset_released": "01",
    "set": "10",
    "set_holds_against_clock": "10",
    "set_released": "10",
    "both_low_after_reset": "00",
    "release_reset_b": "10",
    "both_low_after_set": "00",
    "release_set_b": "01",
    "capture_after_both": "10",
}
RELEASES = ["release_reset_b", "release_set_b"]
LINE = re.compile(r"check (\w+) ([01xz]) ([01xz])")


def failures(output, expected=EXPECTED):
    # Every expected check must be printed once with the expected values
    seen = {}
    for line in output.splitlines():
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"cannot read the simulation line {line!r}")
        name, value = match.group(1), match.group(2) + match.group(3)
        if name not in expected or name in seen:
            raise ValueError(f"unexpected check {name}")
        seen[name] = value
    return [name for name, value in expected.items() if seen.get(name) != value]


def simulate(folder, *models):
    # Compile the testbench with the models and return what the run prints
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "testbench.v"
    bench.write_text(TESTBENCH)
    compiled = subprocess.run(["iverilog", "-g2005", "-o", str(folder / "sim.vvp"), str(bench),
                               *map(str, models)], capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stdout}{compiled.stderr}"
    run = subprocess.run(["vvp", "-n", str(folder / "sim.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    return run.stdout


def written_model(folder, **flipflop):
    # Write the cell's model, with any ff key changed
    source = CellSource(CELL)
    path = folder / "ep12_dfbbp_1.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog.write_model(source.module, source.function,
                                        flipflop=dict(source.flipflop, **flipflop)))
    return path


def test_written_model_passes_every_check(tmp_path):
    model = written_model(tmp_path)
    print(f"simulating {model}")
    output = simulate(tmp_path, model)
    print(output)
    assert failures(output) == []


def test_committed_model_passes_every_check(tmp_path):
    model = ROOT / "verilog" / "ep12_dfbbp_1.v"
    print(f"simulating {model}")
    assert failures(simulate(tmp_path, model)) == []


def test_edge_triggered_model_fails_the_release_order(tmp_path):
    model = CASES / "ep12_dfbbp_1_edge.v"
    print(f"simulating the wrong model {model}")
    output = simulate(tmp_path, model)
    print(output)
    assert failures(output) == RELEASES


@pytest.mark.parametrize("var1, var2", [("H", "L"), ("L", "H"), ("X", "X")])
def test_both_low_gives_the_clear_preset_values(tmp_path, var1, var2):
    # Each output takes its own value, and the releases still give the other input's state
    model = written_model(tmp_path, clear_preset_var1=var1, clear_preset_var2=var2)
    levels = {"L": "0", "H": "1", "X": "x"}
    expected = dict(EXPECTED, both_low_after_reset=levels[var1] + levels[var2],
                    both_low_after_set=levels[var1] + levels[var2])
    print(f"simulating with clear_preset_var1 {var1} and clear_preset_var2 {var2}")
    assert failures(simulate(tmp_path, model), expected) == []


def test_no_change_while_both_low(tmp_path):
    model = written_model(tmp_path, clear_preset_var1="N", clear_preset_var2="N")
    expected = dict(EXPECTED, both_low_after_reset="01", both_low_after_set="10")
    print("simulating with clear_preset_var1 and clear_preset_var2 N")
    assert failures(simulate(tmp_path, model), expected) == []


def test_two_flipflop_models_compile_together(tmp_path):
    # A second model names the same primitive, which must be defined once
    model = written_model(tmp_path / "first")
    second = tmp_path / "second.v"
    second.write_text(model.read_text().replace("module ep12_dfbbp_1 ", "module ep12_dfbbp_2 "))
    print("compiling two flip-flop models in one run")
    assert failures(simulate(tmp_path, model, second)) == []


def test_the_checker_reads_what_it_expects():
    good = "\n".join(f"check {name} {value[0]} {value[1]}" for name, value in EXPECTED.items())
    assert failures(good) == []
    assert failures(good.replace("check set 1 0", "check set x 0")) == ["set"]
    assert failures(good.replace("check capture_0 0 1\n", "")) == ["capture_0"]
    assert failures("") == list(EXPECTED)
    with pytest.raises(ValueError, match="cannot read"):
        failures(good + "\nQ is 1")
    with pytest.raises(ValueError, match="unexpected check"):
        failures(good + "\ncheck capture_0 0 1")


@pytest.mark.parametrize("flipflop, message", [
    ({"next_state": "D"}, "no clocked_on"),
    ({"clocked_on": "CLK"}, "no next_state"),
    ({"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B", "preset": "!SET_B",
      "clear_preset_var1": "T"}, "'T' has no Verilog model"),
    ({"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B", "preset": "!SET_B",
      "clear_preset_var2": "Q"}, "'Q' has no Verilog model"),
    ({"next_state": "D ? 1", "clocked_on": "CLK"}, "cannot read"),
])
def test_writer_refuses_a_flipflop_it_cannot_model(flipflop, message):
    source = CellSource(CELL)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.write_model(source.module, source.function, flipflop=flipflop)


def test_writer_refuses_delays_for_a_flipflop():
    source = CellSource(CELL)
    with pytest.raises(verilog.VerilogError, match="specify"):
        verilog.write_model(source.module, source.function, {("CLK", "Q"): (0.3, 0.3)},
                            source.flipflop)


def test_main_asks_the_liberty_for_no_flipflop_delays(tmp_path, monkeypatch, capsys):
    asked, lookup = [], verilog.liberty_delays
    monkeypatch.setattr(verilog, "liberty_delays",
                        lambda text, cell: asked.append(cell) or lookup(text, cell))
    status = verilog.main(["--lib", str(ROOT / "lib" / "ep12__tt_025C_1v80.lib"),
                           "--out", str(tmp_path), "ep12_dfbbp_1", "ep12_inv_1"])
    print(capsys.readouterr().out)
    assert status == 0 and asked == ["ep12_inv_1"]
    assert "specify" not in (tmp_path / "ep12_dfbbp_1.v").read_text()
    assert "specify" in (tmp_path / "ep12_inv_1.v").read_text()


def test_library_flipflop_is_read():
    source = CellSource(CELL)
    assert source.flipflop["clocked_on"] == "CLK"
    assert source.flipflop["clear_preset_var1"] == "L"
    assert CellSource(CASES / "sources" / "ep12_ff_toggle.py").flipflop["clear_preset_var1"] == "T"
    assert CellSource(ROOT / "cells" / "ep12_inv_1.py").flipflop == {}


@pytest.mark.parametrize("case, message", [
    ("ep12_ff_no_clock", "ep12_ff_no_clock: FLIPFLOP gives no clocked_on"),
    ("ep12_ff_unknown_key", "ep12_ff_unknown_key: FLIPFLOP has enable"),
    ("ep12_ff_bad_var", "ep12_ff_bad_var: FLIPFLOP clear_preset_var1 is 'Z'"),
    ("ep12_ff_lone_var", "ep12_ff_lone_var: FLIPFLOP clear_preset_var2 needs both"),
    ("ep12_ff_function_on_input", "ep12_ff_function_on_input: FUNCTION of Q_N reads D"),
    ("ep12_ff_unknown_pin", "ep12_ff_unknown_pin: FLIPFLOP next_state reads DATA"),
    ("ep12_ff_garbled", "ep12_ff_garbled: FLIPFLOP clear: unbalanced"),
    ("ep12_ff_not_a_dict", "ep12_ff_not_a_dict: FLIPFLOP must map"),
])
def test_garbled_flipflop_fails(case, message):
    with pytest.raises(BuildError, match=message):
        CellSource(CASES / "sources" / f"{case}.py")
