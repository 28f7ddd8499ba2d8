# Verilog model against the transistor netlist, phase by phase

import shutil
import subprocess
from pathlib import Path

import pytest

from epstick import ffbench, liberty, spice, verilog
from epstick.build import CellSource

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "verilog"
CELLS = ("ep12_dfbbp_1", "ep12_sdfbbp_1")
CORNER = "tt_025C_1v80"
RELEASES = ("reset released first", "set released first")


def bench_text(bench, phases):
    # The bench's input steps at the same times, with Q and Q_N read at each phase's end
    steps = ffbench.levels(bench, phases)
    inputs = bench.inputs
    pins = [*inputs, "Q", "Q_N", "VDD", "VSS", "VPB", "VNB"]
    lines = ["`timescale 1ns / 1ps", "module release_orders;",
             f"  reg {', '.join(inputs)};", "  wire Q, Q_N;",
             "  wire VDD = 1'b1, VSS = 1'b0, VPB = 1'b1, VNB = 1'b0;",
             f"  {bench.cell} dut ({', '.join(f'.{pin}({pin})' for pin in pins)});",
             "  initial begin"]
    read = ffbench.PHASE - ffbench.READ_BEFORE_END
    for number, levels in enumerate(steps, 1):
        lines.append("    " + " ".join(f"{name} = {levels[name]};" for name in inputs))
        lines.append(f"    #{read:g} $display(\"phase {number} %b %b\", Q, Q_N);")
        lines.append(f"    #{ffbench.READ_BEFORE_END:g};")
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def verilog_levels(folder, model, bench, phases):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    path = folder / "release_orders.v"
    path.write_text(bench_text(bench, phases))
    compiled = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(folder / "sim.vvp"),
                               str(path), str(model)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "sim.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return read_levels(run.stdout, len(phases))


def read_levels(output, count):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) != 4 or words[0] != "phase":
            raise ValueError(f"cannot read the simulation line {line!r}")
        found[int(words[1])] = words[2] + words[3]
    if sorted(found) != list(range(1, count + 1)):
        raise ValueError(f"the simulation read {len(found)} of {count} phases")
    return found


def transistor_levels(rows, vdd):
    # Q and Q_N of the ngspice run as 0 or 1, or '?' between the rails
    def level(volts):
        value = float(volts)
        if ffbench.near(value, 1, vdd):
            return "1"
        return "0" if ffbench.near(value, 0, vdd) else "?"
    return {row["number"]: level(row["q"]) + level(row["q_n"]) for row in rows}


def disagreements(model_levels, circuit_levels, phases):
    return [phases[number - 1].name for number in sorted(circuit_levels)
            if model_levels.get(number) != circuit_levels[number]]


def first_disagreements(model_levels, circuit_levels, phases):
    # Phases where the model departs from the circuit after agreeing with it
    wrong = [model_levels.get(number) != circuit_levels[number] for number in sorted(circuit_levels)]
    return [phases[index].name for index, value in enumerate(wrong)
            if value and (index == 0 or not wrong[index - 1])]


@pytest.fixture(scope="module", params=CELLS)
def circuit(request, tmp_path_factory):
    bench = ffbench.BENCHES[request.param]
    folder = tmp_path_factory.mktemp(bench.name)
    phases = bench.schedule(ffbench.both_asserted(bench.source))
    corner = spice.CORNERS[CORNER]
    print(f"simulating the schematic of {bench.cell} at {CORNER}: {len(phases)} phases")
    netlist_path = ffbench.write_netlist(bench, bench.source, folder)
    rows = ffbench.run_corner(bench, phases, netlist_path, corner, folder)
    return bench, phases, transistor_levels(rows, corner.vdd)


def test_schedule_holds_both_release_orders(circuit):
    _, phases, levels = circuit
    names = [phase.name for phase in phases]
    assert all(name in names for name in RELEASES)
    assert "?" not in "".join(levels.values())


def test_written_model_agrees_with_the_transistor_netlist(circuit, tmp_path):
    bench, phases, levels = circuit
    source = CellSource(bench.source)
    timings = liberty.timing_groups((ROOT / "lib" / "ep12__tt_025C_1v80.lib").read_text(),
                                    bench.cell)
    model = tmp_path / f"{bench.cell}.v"
    model.write_text(verilog.write_model(source.module, source.function,
                                         flipflop=source.flipflop, timings=timings))
    print(f"comparing {model} with the schematic, phase by phase")
    assert disagreements(verilog_levels(tmp_path, model, bench, phases), levels, phases) == []


def test_committed_model_agrees_with_the_transistor_netlist(circuit, tmp_path):
    bench, phases, levels = circuit
    model = ROOT / "verilog" / f"{bench.cell}.v"
    print(f"comparing {model} with the schematic, phase by phase")
    assert disagreements(verilog_levels(tmp_path, model, bench, phases), levels, phases) == []


def test_edge_triggered_model_disagrees_on_the_release_orders(circuit, tmp_path):
    bench, phases, levels = circuit
    model = CASES / f"{bench.cell}_edge.v"
    print(f"comparing the wrong model {model} with the schematic")
    found = verilog_levels(tmp_path, model, bench, phases)
    print(f"disagreements: {disagreements(found, levels, phases)}")
    assert first_disagreements(found, levels, phases) == list(RELEASES)


def test_comparison_refuses_a_short_or_garbled_simulation(circuit):
    _, phases, _ = circuit
    assert disagreements({1: "01"}, {1: "01", 2: "10"}, phases) == [phases[1].name]
    assert disagreements({1: "10", 2: "10"}, {1: "01", 2: "10"}, phases) == [phases[0].name]
    assert first_disagreements({1: "10", 2: "10", 3: "01"}, {1: "01", 2: "01", 3: "10"},
                               phases) == [phases[0].name]
    assert transistor_levels([{"number": 1, "q": "0.900", "q_n": "0.000"}], 1.8) == {1: "?0"}
    with pytest.raises(ValueError):
        transistor_levels([{"number": 1, "q": "n/a", "q_n": "0.000"}], 1.8)
    with pytest.raises(ValueError, match="cannot read"):
        read_levels("phase 1 0 1\nQ went to 1", 2)
    with pytest.raises(ValueError, match="read 1 of 2"):
        read_levels("phase 1 0 1", 2)
