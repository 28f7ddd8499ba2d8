# Flip-flop bench: its levels, its parser, bad input and one real run

import pytest

from epstick import ffbench, spice

SS = spice.CORNERS["ss_100C_1v60"]
PHASES = ffbench.schedule((0, 0))


def good_values(vdd=SS.vdd):
    values = {}
    for number, phase in enumerate(PHASES, 1):
        values[f"q_{number:02d}"] = phase.q * vdd
        values[f"qn_{number:02d}"] = phase.q_n * vdd
        if phase.capture:
            values[f"c2q_{number:02d}"] = 3e-10
    return values


def first(expected_q):
    # Number of the first phase whose Q is expected at this level
    return next(number for number, phase in enumerate(PHASES, 1) if phase.q == expected_q)


def results(values):
    return [row["result"] for row in ffbench.judge(values, PHASES, SS)]


def test_good_levels_pass():
    assert set(results(good_values())) == {"pass"}


@pytest.mark.parametrize("output", ["q", "qn"])
@pytest.mark.parametrize("high, level, verdict", [
    (1, 1.441, "pass"), (1, 1.439, "fail"), (0, 0.159, "pass"), (0, 0.161, "fail")])
def test_level_against_ten_percent_of_the_rail(output, high, level, verdict):
    # Q high means Q_N low, so Q_N is tried on the phase with the other level
    number = first(high if output == "q" else 1 - high)
    values = dict(good_values(), **{f"{output}_{number:02d}": level})
    assert results(values)[number - 1] == verdict
    assert results(values).count("fail") == (verdict == "fail")


@pytest.mark.parametrize("seconds, verdict", [(0.0, "fail"), (-1e-12, "fail"), (1e-12, "pass")])
def test_clock_to_q_must_follow_the_clock(seconds, verdict):
    number = next(number for number, phase in enumerate(PHASES, 1) if phase.capture)
    rows = ffbench.judge(dict(good_values(), **{f"c2q_{number:02d}": seconds}), PHASES, SS)
    assert rows[number - 1]["result"] == verdict


@pytest.mark.parametrize("name", ["q_05", "qn_18", "c2q_04"])
def test_missing_measurement_fails(name):
    values = good_values()
    del values[name]
    with pytest.raises(spice.SpiceError, match=f"no measurement {name}"):
        ffbench.judge(values, PHASES, SS)


def log_of(values):
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


def full_values():
    values = good_values()
    for number, phase in enumerate(PHASES, 1):
        if phase.capture:
            values[f"clk_{number:02d}"] = 1e-9
            values[f"edge_{number:02d}"] = 1.3e-9
    return values


def test_parsed_log_is_judged():
    assert {row["result"] for row in ffbench.read(log_of(full_values()), PHASES, SS)} == {"pass"}


@pytest.mark.parametrize("change", [
    lambda log: log.replace("q_05 = ", "q_05 = 1.2.3"),
    lambda log: log.replace("qn_07 = ", "qn_07 = nan "),
    lambda log: log.replace("c2q_04 = 3.000000e-10", "c2q_04 = failed"),
    lambda log: log.replace("q_31 = ", "q_31 = 1.6\nq_31 = "),
    lambda log: log.split("q_20 =")[0],
    lambda log: "",
])
def test_garbled_log_fails(change):
    with pytest.raises(spice.SpiceError):
        ffbench.read(change(log_of(full_values())), PHASES, SS)


def test_both_asserted_comes_from_the_cell(tmp_path):
    assert ffbench.both_asserted(ffbench.SOURCE) == (0, 0)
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


def test_wrong_corner_fails_before_any_run(tmp_path, capsys):
    report = tmp_path / "report.md"
    assert ffbench.main(["tt_025C_1v80", "nokit_025C_1v80", "--work", str(tmp_path),
                         "--report", str(report)]) == 2
    assert "unknown corner nokit_025C_1v80" in capsys.readouterr().err
    assert not report.exists() and not (tmp_path / "tt_025C_1v80").exists()


def test_unknown_input_in_a_phase_fails():
    with pytest.raises(ffbench.BenchError, match="unknown inputs"):
        ffbench.levels([ffbench.Phase("scan", {"SCE": 1}, 0, 1)])


def test_schedule_covers_every_case():
    names = [phase.name for phase in PHASES]
    for name in ("capture 1", "capture 0", "set", "reset", "reset released first",
                 "set released first", "set and reset, clock low", "set and reset, clock high",
                 "hold, clock high, D falls", "hold, clock low, D rises"):
        assert name in names

    # Every capture changes Q, so its clock-to-Q is a real edge
    for before, phase in zip(PHASES, PHASES[1:]):
        if phase.capture:
            assert phase.q != before.q and phase.changes == {"CLK": 1}


def test_bench_at_tt(tmp_path):
    report = tmp_path / "report.md"
    assert ffbench.main(["tt_025C_1v80", "--work", str(tmp_path), "--report", str(report)]) == 0
    text = report.read_text()
    assert "make bench-dfbbp" in text
    assert text.count("| tt_025C_1v80 |") == len(PHASES) and "| fail |" not in text
