# Flip-flop models under Icarus

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from epstick import liberty, verilog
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
    status = verilog.main(["--lib", str(LIBERTY), "--out", str(tmp_path),
                           "ep12_dfbbp_1", "ep12_inv_1"])
    print(capsys.readouterr().out)
    assert status == 0 and asked == ["ep12_inv_1"]
    assert "$setuphold" in (tmp_path / "ep12_dfbbp_1.v").read_text()
    assert "specify" in (tmp_path / "ep12_inv_1.v").read_text()


# Specify block of the flip-flop
LIBERTY = ROOT / "lib" / "ep12__tt_025C_1v80.lib"
SPECIFY_LINE = re.compile(r"\s*(\(.*\)|\$\w+\(.*\));")


def numbered(timings):
    # Every table entry made distinct: group * 1000 + table * 100 + row * 10 + column, in ps
    result = []
    for group, timing in enumerate(timings):
        tables = {name: [[(group * 1000 + number * 100 + row * 10 + column) / 1000
                          for column in range(len(values[0]))] for row in range(len(values))]
                  for number, (name, values) in enumerate(sorted(timing.tables.items()))}
        result.append(dataclasses.replace(timing, tables=tables))
    return result


def specify_lines(text):
    body = text[text.index("  specify"):text.index("endspecify")]
    return [line.strip() for line in body.splitlines()[1:] if line.strip()]


def written_specify(timings):
    source = CellSource(CELL)
    return specify_lines(verilog.write_model(source.module, source.function,
                                             flipflop=source.flipflop, timings=timings))


def test_specify_takes_each_figure_from_its_stated_table_entry():
    timings = numbered(liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1"))
    lines = written_specify(timings)
    print("\n".join(lines))

    def entry(pin, related, kind, table, point):
        timing = next(timing for timing in timings
                      if (timing.pin, timing.related, timing.kind) == (pin, related, kind))
        values = timing.tables[table]
        return values[point[0]][point[1]]

    arc, constraint = liberty.SPECIFY_POINT, verilog.CONSTRAINT_POINT
    pulse = (0, verilog.PULSE_POINT)
    expected = [
        f"(posedge CLK => (Q +: D)) = ({entry('Q', 'CLK', 'rising_edge', 'cell_rise', arc):.4f}, "
        f"{entry('Q', 'CLK', 'rising_edge', 'cell_fall', arc):.4f});",
        f"(posedge CLK => (Q_N -: D)) = "
        f"({entry('Q_N', 'CLK', 'rising_edge', 'cell_rise', arc):.4f}, "
        f"{entry('Q_N', 'CLK', 'rising_edge', 'cell_fall', arc):.4f});",
        f"(negedge SET_B => (Q -: SET_B)) = ({entry('Q', 'SET_B', 'preset', 'cell_rise', arc):.4f});",
        f"(negedge RESET_B => (Q +: RESET_B)) = "
        f"({entry('Q', 'RESET_B', 'clear', 'cell_fall', arc):.4f});",
        f"$setuphold(posedge CLK &&& enabled, posedge D, "
        f"{entry('D', 'CLK', 'setup_rising', 'rise_constraint', constraint):.4f}, "
        f"{entry('D', 'CLK', 'hold_rising', 'rise_constraint', constraint):.4f});",
        f"$setuphold(posedge CLK &&& enabled, negedge D, "
        f"{entry('D', 'CLK', 'setup_rising', 'fall_constraint', constraint):.4f}, "
        f"{entry('D', 'CLK', 'hold_rising', 'fall_constraint', constraint):.4f});",
        f"$recrem(posedge SET_B, posedge CLK, "
        f"{entry('SET_B', 'CLK', 'recovery_rising', 'rise_constraint', constraint):.4f}, "
        f"{entry('SET_B', 'CLK', 'removal_rising', 'rise_constraint', constraint):.4f});",
        f"$width(posedge CLK &&& enabled, "
        f"{entry('CLK', 'CLK', 'min_pulse_width', 'rise_constraint', pulse):.4f});",
        f"$width(negedge CLK &&& enabled, "
        f"{entry('CLK', 'CLK', 'min_pulse_width', 'fall_constraint', pulse):.4f});",
        f"$width(negedge RESET_B, "
        f"{entry('RESET_B', 'RESET_B', 'min_pulse_width', 'fall_constraint', pulse):.4f});",
    ]
    missing = [line for line in expected if line not in lines]
    assert missing == []
    assert len(lines) == 14


def test_committed_model_matches_the_committed_liberty():
    timings = liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1")
    committed = specify_lines((ROOT / "verilog" / "ep12_dfbbp_1.v").read_text())
    assert committed == written_specify(timings)


def test_clock_arc_delays_show_in_a_specify_simulation(tmp_path):
    # Q's rise and fall after the clock edge are the cell_rise and cell_fall entries
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    timings = liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1")
    arc = next(timing for timing in timings if (timing.pin, timing.kind) == ("Q", "rising_edge"))
    rise = arc.tables["cell_rise"][liberty.SPECIFY_POINT[0]][liberty.SPECIFY_POINT[1]]
    fall = arc.tables["cell_fall"][liberty.SPECIFY_POINT[0]][liberty.SPECIFY_POINT[1]]
    assert rise != fall
    source = CellSource(CELL)
    model = tmp_path / "ep12_dfbbp_1.v"
    model.write_text(verilog.write_model(source.module, source.function,
                                         flipflop=source.flipflop, timings=timings))
    bench = tmp_path / "delay.v"
    bench.write_text("""`timescale 1ns / 1ps
module delay;
  reg D = 1, CLK = 0, SET_B = 1, RESET_B = 1;
  wire Q, Q_N;
  wire VDD = 1'b1, VSS = 1'b0, VPB = 1'b1, VNB = 1'b0;
  ep12_dfbbp_1 dut (.D(D), .CLK(CLK), .SET_B(SET_B), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N),
                    .VDD(VDD), .VSS(VSS), .VPB(VPB), .VNB(VNB));
  initial begin
    RESET_B = 0; #5 RESET_B = 1;
    #5 CLK = 1; #5 CLK = 0; D = 0;
    #5 CLK = 1; #5 CLK = 0;
  end
  always @(Q) $display("Q %b at %0.4f", Q, $realtime);
endmodule
""")
    compiled = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(tmp_path / "d.vvp"),
                               str(bench), str(model)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "d.vvp")], capture_output=True, text=True)
    print(run.stdout)
    changes = re.findall(r"Q ([01]) at ([\d.]+)", run.stdout)

    # The timescale's precision is 1 ps
    assert [(value, round(float(time), 3)) for value, time in changes[-2:]] == [
        ("1", round(10 + rise, 3)), ("0", round(20 + fall, 3))]


@pytest.mark.parametrize("drop, message", [
    (("D", "hold_rising"), "setup but no hold"),
    (("SET_B", "removal_rising"), "recovery but no removal"),
])
def test_specify_refuses_an_unpaired_constraint(drop, message):
    timings = [timing for timing in liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1")
               if (timing.pin, timing.kind) != drop]
    with pytest.raises(verilog.VerilogError, match=message):
        written_specify(timings)


def test_specify_refuses_a_preset_arc_without_a_sense():
    timings = [dataclasses.replace(timing, sense="non_unate") if timing.kind == "preset"
               else timing for timing in liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1")]
    with pytest.raises(verilog.VerilogError, match="not a unate one"):
        written_specify(timings)


def test_specify_refuses_a_table_smaller_than_its_point():
    timings = [dataclasses.replace(timing, tables={name: [row[:1] for row in values[:1]]
                                                   for name, values in timing.tables.items()})
               if timing.kind == "setup_rising" else timing
               for timing in liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1")]
    with pytest.raises(verilog.VerilogError, match="smaller than the point"):
        written_specify(timings)


def test_specify_refuses_a_constraint_table_of_one_row():
    # One row of a 3 by 3 table must not be read as if it were the middle one
    timings = [dataclasses.replace(timing, tables={name: values[:1]
                                                   for name, values in timing.tables.items()})
               if timing.kind == "hold_rising" else timing
               for timing in liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1")]
    with pytest.raises(verilog.VerilogError, match="smaller than the point"):
        written_specify(timings)


def test_specify_refuses_a_combinational_arc():
    timings = [dataclasses.replace(timing, kind="combinational") if timing.kind == "preset"
               else timing for timing in liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1")]
    with pytest.raises(verilog.VerilogError, match="combinational in a flip-flop"):
        written_specify(timings)


def test_specify_refuses_no_arcs():
    timings = [timing for timing in liberty.timing_groups(LIBERTY.read_text(), "ep12_dfbbp_1")
               if timing.kind not in ("rising_edge", "preset", "clear")]
    with pytest.raises(verilog.VerilogError, match="no arcs"):
        written_specify(timings)


def first_constraint_row(body):
    # The first row of the first constraint table, with its quotes
    table = body.index("rise_constraint")
    return re.search(r'values\(("[^"]*")', body[table:]).group(1)


def garbled_number(row):
    first, second = row.strip('"').split(", ")[:2]
    return f'"{first}, {second}', f'"{first}, {second[:-3]}x00'


def cut_row(row):
    return row, f'"{row.strip(chr(34)).split(", ")[0]}"'


@pytest.mark.parametrize("change, message", [
    (lambda body: ('related_pin : "CLK";', ""), "no related_pin"),
    (lambda body: garbled_number(first_constraint_row(body)), "cannot read"),
    (lambda body: cut_row(first_constraint_row(body)), "not rectangular"),
])
def test_timing_groups_refuse_a_garbled_liberty(change, message):
    text = LIBERTY.read_text()
    start = text.index('cell ("ep12_dfbbp_1")')
    body = text[start:]
    change = change(body)
    print(f"{change[0]!r} to {change[1]!r}")
    assert change[0] in body and change[0] != change[1]
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.timing_groups(text[:start] + body.replace(change[0], change[1], 1), "ep12_dfbbp_1")


class Named:
    name = "ep12_nokit_1"


@pytest.mark.parametrize("flipflop, pin, edge", [
    ({"clear": "!RESET_B", "preset": "!SET_B"}, "RESET_B", "negedge"),
    ({"clear": "!RESET_B", "preset": "!SET_B"}, "SET_B", "negedge"),
    ({"clear": "CLR", "preset": "PRE"}, "CLR", "posedge"),
    ({"clear": "CLR", "preset": "PRE"}, "PRE", "posedge"),
    ({"clear": "!RESET_B", "preset": "PRE"}, "PRE", "posedge"),
    ({"clear": "CLR", "preset": "!SET_B"}, "SET_B", "negedge"),
])
def test_asserting_edge_of_both_senses(flipflop, pin, edge):
    assert verilog.asserting_edge(Named, flipflop, pin) == edge


def test_asserting_edge_of_no_control_fails():
    with pytest.raises(verilog.VerilogError, match="neither"):
        verilog.asserting_edge(Named, {"clear": "!RESET_B", "preset": "!SET_B"}, "D")
