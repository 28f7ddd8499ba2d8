# Flip-flop benches: their schedules, parser, bad input and real runs

import os
import re

import pytest

from epstick import build, ffbench, spice

SS = spice.CORNERS["ss_100C_1v60"]
DFBBP = ffbench.BENCHES["ep12_dfbbp_1"]
SDFBBP = ffbench.BENCHES["ep12_sdfbbp_1"]
PHASES = {bench.cell: bench.schedule((0, 0)) for bench in (DFBBP, SDFBBP)}
BOTH = pytest.mark.parametrize("bench", [DFBBP, SDFBBP], ids=lambda bench: bench.name)


# Next state of each cell, and of a scan multiplexer with the sense of SCE swapped
def swapped_sce(inputs):
    return inputs["D"] if inputs["SCE"] else inputs["SCD"]


NEXT_STATE = {
    "ep12_dfbbp_1": lambda inputs: inputs["D"],
    "ep12_sdfbbp_1": lambda inputs: inputs["SCD"] if inputs["SCE"] else inputs["D"],
}


def good_values(bench, vdd=SS.vdd):
    values = {}
    for number, phase in enumerate(PHASES[bench.cell], 1):
        values[f"q_{number:02d}"] = phase.q * vdd
        values[f"qn_{number:02d}"] = phase.q_n * vdd
        if phase.capture:
            values[f"c2q_{number:02d}"] = 3e-10
    return values


def first(bench, expected_q):
    # Number of the first phase whose Q is expected at this level
    return next(number for number, phase in enumerate(PHASES[bench.cell], 1)
                if phase.q == expected_q)


def results(bench, values):
    return [row["result"] for row in ffbench.judge(bench, values, PHASES[bench.cell], SS)]


def modelled(bench, phases, next_state, both=(0, 0)):
    # Q and Q_N of an ideal flip-flop with level-sensitive set and reset
    state = None
    clock = bench.start["CLK"]
    outputs = []
    for inputs in ffbench.levels(bench, phases):
        if not inputs["SET_B"] and not inputs["RESET_B"]:
            outputs.append(both)
            clock = inputs["CLK"]
            continue
        if not inputs["SET_B"]:
            state = 1
        elif not inputs["RESET_B"]:
            state = 0
        elif inputs["CLK"] and not clock:
            state = next_state(inputs)
        clock = inputs["CLK"]
        assert state is not None, "the schedule reads Q before it is known"
        outputs.append((state, 1 - state))
    return outputs


@BOTH
def test_good_levels_pass(bench):
    assert set(results(bench, good_values(bench))) == {"pass"}


@BOTH
@pytest.mark.parametrize("output", ["q", "qn"])
@pytest.mark.parametrize("high, level, verdict", [
    (1, 1.441, "pass"), (1, 1.439, "fail"), (0, 0.159, "pass"), (0, 0.161, "fail")])
def test_level_against_ten_percent_of_the_rail(bench, output, high, level, verdict):
    # Q high means Q_N low, so Q_N is tried on the phase with the other level
    number = first(bench, high if output == "q" else 1 - high)
    values = dict(good_values(bench), **{f"{output}_{number:02d}": level})
    assert results(bench, values)[number - 1] == verdict
    assert results(bench, values).count("fail") == (verdict == "fail")


@BOTH
@pytest.mark.parametrize("seconds, verdict", [(0.0, "fail"), (-1e-12, "fail"), (1e-12, "pass")])
def test_clock_to_q_must_follow_the_clock(bench, seconds, verdict):
    phases = PHASES[bench.cell]
    number = next(number for number, phase in enumerate(phases, 1) if phase.capture)
    values = dict(good_values(bench), **{f"c2q_{number:02d}": seconds})
    assert ffbench.judge(bench, values, phases, SS)[number - 1]["result"] == verdict


@BOTH
@pytest.mark.parametrize("name", ["q_05", "qn_18", "c2q_04"])
def test_missing_measurement_fails(bench, name):
    values = good_values(bench)
    del values[name]
    with pytest.raises(spice.SpiceError, match=f"no measurement {name}"):
        ffbench.judge(bench, values, PHASES[bench.cell], SS)


def log_of(values):
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


def full_values(bench):
    values = good_values(bench)
    for number, phase in enumerate(PHASES[bench.cell], 1):
        if phase.capture:
            values[f"clk_{number:02d}"] = 1e-9
            values[f"edge_{number:02d}"] = 1.3e-9
    return values


@BOTH
def test_parsed_log_is_judged(bench):
    rows = ffbench.read(bench, log_of(full_values(bench)), PHASES[bench.cell], SS)
    assert {row["result"] for row in rows} == {"pass"}


@BOTH
@pytest.mark.parametrize("change", [
    lambda log: log.replace("q_05 = ", "q_05 = 1.2.3"),
    lambda log: log.replace("qn_07 = ", "qn_07 = nan "),
    lambda log: log.replace("c2q_04 = 3.000000e-10", "c2q_04 = failed"),
    lambda log: log.replace("q_31 = ", "q_31 = 1.6\nq_31 = "),
    lambda log: log.split("q_20 =")[0],
    lambda log: "",
])
def test_garbled_log_fails(bench, change):
    with pytest.raises(spice.SpiceError):
        ffbench.read(bench, change(log_of(full_values(bench))), PHASES[bench.cell], SS)


def test_garbled_ngspice_output_fails_the_run(tmp_path, monkeypatch, capsys):
    # An ngspice that exits 0 with every value but one printed unreadably
    values = log_of(full_values(SDFBBP)).replace("q_12 = ", "q_12 = 1.8.0")
    (tmp_path / "values.txt").write_text(values)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat {tmp_path / 'values.txt'}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    report = tmp_path / "report.md"
    assert ffbench.main(["ss_100C_1v60", "--cell", SDFBBP.cell, "--work", str(tmp_path / "work"),
                         "--report", str(report)]) == 1
    assert "ngspice printed no q_12" in capsys.readouterr().err
    assert not report.exists()


def test_both_asserted_comes_from_the_cell(tmp_path):
    assert ffbench.both_asserted(DFBBP.source) == (0, 0)
    assert ffbench.both_asserted(SDFBBP.source) == (0, 0)
    source = tmp_path / "ep12_dfbbp_1.py"
    source.write_text('FLIPFLOP = {"clear_preset_var1": "H", "clear_preset_var2": "L"}\n')
    assert ffbench.both_asserted(source) == (1, 0)


@pytest.mark.parametrize("text", [
    "LAYOUT = 'logic'\n",
    'FLIPFLOP = {"clear_preset_var1": "X", "clear_preset_var2": "L"}\n',
    'FLIPFLOP = {"clear_preset_var1": "L"}\n',
    "FLIPFLOP = {\n",
])
def test_unjudgeable_source_fails(tmp_path, text):
    source = tmp_path / "ep12_dfbbp_1.py"
    source.write_text(text)
    with pytest.raises(ffbench.BenchError):
        ffbench.both_asserted(source)


def test_missing_source_fails(tmp_path, capsys):
    assert ffbench.main(["tt_025C_1v80", "--source", str(tmp_path / "none.py"),
                         "--work", str(tmp_path)]) == 1
    assert "none.py" in capsys.readouterr().err


def test_source_of_the_other_cell_fails(tmp_path, capsys):
    assert ffbench.main(["tt_025C_1v80", "--cell", SDFBBP.cell, "--source", str(DFBBP.source),
                         "--work", str(tmp_path)]) == 1
    assert "cannot simulate ep12_dfbbp_1" in capsys.readouterr().err
    assert not (tmp_path / "tt_025C_1v80").exists()


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        ffbench.main(["tt_025C_1v80", "--cell", "ep12_nokit_1", "--work", str(tmp_path)])
    assert stop.value.code == 2


def test_wrong_corner_fails_before_any_run(tmp_path, capsys):
    report = tmp_path / "report.md"
    assert ffbench.main(["tt_025C_1v80", "nokit_025C_1v80", "--work", str(tmp_path),
                         "--report", str(report)]) == 2
    assert "unknown corner nokit_025C_1v80" in capsys.readouterr().err
    assert not report.exists() and not (tmp_path / "tt_025C_1v80").exists()


def test_unknown_input_in_a_phase_fails():
    with pytest.raises(ffbench.BenchError, match="unknown inputs"):
        ffbench.levels(DFBBP, [ffbench.Phase("scan", {"SCE": 1}, 0, 1)])
    assert ffbench.levels(SDFBBP, [ffbench.Phase("scan", {"SCE": 1}, 0, 1)])[0]["SCE"] == 1


@BOTH
def test_deck_connects_the_cell_ports_in_order(bench):
    ports = build.CellSource(bench.source).ports
    line = next(line for line in (ffbench.ROOT / "benches" / f"{bench.name}.sp").read_text()
                .splitlines() if line.startswith("xdut "))
    assert line.split()[1:] == [port.lower() for port in ports[:-4]] + [
        "vdd", "vss", "vdd", "vss", bench.cell]
    assert list(bench.inputs) == ports[:-6]


@BOTH
def test_expected_outputs_follow_the_next_state(bench):
    phases = PHASES[bench.cell]
    assert modelled(bench, phases, NEXT_STATE[bench.cell]) == [
        (phase.q, phase.q_n) for phase in phases]

    # The model itself must see a wrong expectation
    wrong = [ffbench.Phase(phase.name, phase.changes, phase.q_n, phase.q, phase.capture)
             if number == 4 else phase for number, phase in enumerate(phases, 1)]
    assert modelled(bench, wrong, NEXT_STATE[bench.cell]) != [
        (phase.q, phase.q_n) for phase in wrong]


def test_dfbbp_schedule_covers_every_case():
    phases = PHASES[DFBBP.cell]
    names = [phase.name for phase in phases]
    for name in ("capture 1", "capture 0", "set", "reset", "reset released first",
                 "set released first", "set and reset, clock low", "set and reset, clock high",
                 "hold, clock high, D falls", "hold, clock low, D rises"):
        assert name in names

    # Every capture changes Q, so its clock-to-Q is a real edge
    for before, phase in zip(phases, phases[1:]):
        if phase.capture:
            assert phase.q != before.q and phase.changes == {"CLK": 1}


def test_sdfbbp_schedule_covers_every_case():
    phases = PHASES[SDFBBP.cell]
    steps = ffbench.levels(SDFBBP, phases)
    names = [phase.name for phase in phases]
    for name in ("set", "reset", "reset released first", "set released first",
                 "set and reset, clock low", "set and reset, clock high",
                 "capture 0 after set", "capture 1 after reset"):
        assert name in names

    # Capture of both levels from each input, with the other input opposite
    captured = {(step["SCE"], step["D"], step["SCD"], phase.q)
                for phase, step in zip(phases, steps) if phase.capture}
    for level in (0, 1):
        assert (0, level, 1 - level, level) in captured
        assert (1, 1 - level, level, level) in captured

    # SCE and SCD each move while the clock is low and while it is high
    moved = {(name, step["CLK"]) for phase, step in zip(phases, steps)
             for name in phase.changes if name in ("SCE", "SCD")}
    assert moved == {("SCE", 0), ("SCE", 1), ("SCD", 0), ("SCD", 1)}

    # One input moves at a time, and every capture changes Q
    for before, phase in zip(phases, phases[1:]):
        assert len(phase.changes) == 1
        if phase.capture:
            assert phase.q != before.q and phase.changes == {"CLK": 1}


def swapped_scan_source(tmp_path):
    # The cell's source with SCE and sce_n exchanged on the four select gates
    # of the multiplexer (dn_up_sce, dn_down_sce, dn_up_sce_n, dn_down_sce_n)
    lines = []
    swaps = 0
    for line in SDFBBP.source.read_text().splitlines(keepends=True):
        if line.lstrip().startswith(("dn_up_sce", "dn_down_sce")):
            changed = line.replace("g=SCE", "g=@").replace("g=sce_n", "g=SCE").replace(
                "g=@", "g=sce_n")
            swaps += changed != line
            line = changed
        lines.append(line)
    assert swaps == 4, "the multiplexer of ep12_sdfbbp_1 is no longer where the patch expects"
    source = tmp_path / f"{SDFBBP.cell}.py"
    source.write_text("".join(lines))
    return source


def report_rows(report):
    rows = {}
    for line in report.read_text().splitlines():
        match = re.match(r"^\| (\d+) \| .* \| (pass|fail) \|$", line)
        if match:
            rows[int(match.group(1))] = match.group(2)
    return rows


def test_swapped_scan_enable_fails_on_exactly_the_scan_phases(tmp_path):
    phases = PHASES[SDFBBP.cell]
    expected = modelled(SDFBBP, phases, NEXT_STATE[SDFBBP.cell])
    swapped = modelled(SDFBBP, phases, swapped_sce)
    scan_phases = {number for number, (good, bad) in enumerate(zip(expected, swapped), 1)
                   if good != bad}

    # The scan phases are every capture from D or SCD and the holds up to the first set
    first_set = [phase.name for phase in phases].index("set") + 1
    assert scan_phases == set(range(4, first_set))

    report = tmp_path / "report.md"
    print("ep12_sdfbbp_1 with SCE swapped at tt_025C_1v80", flush=True)
    assert ffbench.main(["tt_025C_1v80", "--cell", SDFBBP.cell,
                         "--source", str(swapped_scan_source(tmp_path)),
                         "--work", str(tmp_path / "work"), "--report", str(report)]) == 1
    rows = report_rows(report)
    assert len(rows) == len(phases)
    assert {number for number, result in rows.items() if result == "fail"} == scan_phases


@BOTH
def test_bench_at_tt(bench, tmp_path):
    report = tmp_path / "report.md"
    print(f"{bench.cell} at tt_025C_1v80", flush=True)
    assert ffbench.main(["tt_025C_1v80", "--cell", bench.cell, "--work", str(tmp_path),
                         "--report", str(report)]) == 0
    text = report.read_text()
    assert f"make {bench.target}" in text
    assert text.count("| tt_025C_1v80 |") == len(PHASES[bench.cell]) and "| fail |" not in text
