# Timing check: slack limits, both corners and bad reports

from pathlib import Path

import pytest

from epstick import timing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "timing"


def report(name):
    return (CASES / f"{name}.rpt").read_text()


def test_real_reports_pass():
    for corner in timing.CORNERS:
        result = timing.judge(report(corner), corner)
        print(f"{corner}: setup {result['setup']} ns, hold {result['hold']} ns")
        assert result["failures"] == []
        assert result["unconstrained"] == []
        assert len(result["clocks"]) == 1 and min(result["clocks"].values()) > 0
        assert result["setup"] > 0 and result["hold"] > 0


@pytest.mark.parametrize("case, kind, slack, failed", [
    ("setup_minus_1ps", "setup", -0.001, True),
    ("setup_zero", "setup", 0.0, False),
    ("hold_minus_1ps", "hold", -0.001, True),
    ("hold_zero", "hold", 0.0, False),
])
def test_slack_limit(case, kind, slack, failed):
    result = timing.judge(report(case), "tt_025C_1v80")
    print(f"{case}: {result['failures']}")
    assert result[kind] == slack
    assert bool(result["failures"]) == failed
    if failed:
        assert result["failures"] == [f"tt_025C_1v80: negative {kind} slack -1.0 ps"]


def test_unconstrained_endpoint_fails():
    result = timing.judge(report("unconstrained"), "tt_025C_1v80")
    print(result["failures"])
    assert result["unconstrained"] == ["parity"]
    assert "tt_025C_1v80: unconstrained endpoints parity" in result["failures"]
    assert any("missing set_output_delay" in failure for failure in result["failures"])


@pytest.mark.parametrize("case, message", [
    ("garbled", "max slack 4.8x3 is not a number"),
    ("no_path", "no constrained path"),
    ("truncated", "report sections"),
    ("miscounted", "counts 2 unconstrained endpoints but lists 1"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.judge(report(case), "tt_025C_1v80")


def test_missing_section_or_stray_line_fails():
    text = report("tt_025C_1v80")
    with pytest.raises(timing.TimingError, match="report sections"):
        timing.judge(text.replace("=== hold\n", ""), "tt_025C_1v80")
    with pytest.raises(timing.TimingError, match="report sections none"):
        timing.judge("", "tt_025C_1v80")
    with pytest.raises(timing.TimingError, match="unread check_setup line"):
        timing.judge(text.replace("=== checks\n", "=== checks\nsomething else\n"), "tt_025C_1v80")
    with pytest.raises(timing.TimingError, match="holds 2 lines"):
        timing.judge(text.replace("=== hold\n", "=== hold\nworst slack min 1.0\n"), "tt_025C_1v80")


def test_warning_while_reading_fails():
    text = "[WARNING STA-1650] 6_final.spef line 12, net x not found.\n" + report("tt_025C_1v80")
    result = timing.judge(text, "tt_025C_1v80")
    assert result["failures"] == ["tt_025C_1v80: [WARNING STA-1650] 6_final.spef line 12, "
                                  "net x not found."]


@pytest.mark.parametrize("order", [("tt_025C_1v80", "ss_100C_1v60"), ("ss_100C_1v60", "tt_025C_1v80")])
def test_worst_corner_in_either_order(order):
    results = [timing.judge(report(corner), corner) for corner in order]
    for kind in ("setup", "hold"):
        least = timing.worst(results, kind)
        other = [result for result in results if result is not least][0]
        print(f"{order}: worst {kind} {least[kind]} at {least['corner']}")
        assert least[kind] < other[kind]


@pytest.mark.parametrize("slacks", [(0.2, 0.5), (0.5, 0.2), (-0.001, 0.0), (0.0, -0.001)])
def test_worst_of_unequal_slacks(slacks):
    results = [{"corner": corner, "setup": slack} for corner, slack in zip(timing.CORNERS, slacks)]
    least = timing.worst(results, "setup")
    assert least["setup"] == min(slacks)
    assert least["corner"] == timing.CORNERS[slacks.index(min(slacks))]
    with pytest.raises(timing.TimingError, match="no corner"):
        timing.worst([], "setup")


def test_main_on_saved_reports(capsys):
    paths = [str(CASES / f"{corner}.rpt") for corner in timing.CORNERS]
    assert timing.main(["--reports"] + paths) == 0
    output = capsys.readouterr().out
    print(output)
    assert "worst setup:" in output and "worst hold:" in output
    assert timing.main(["--reports", str(CASES / "setup_minus_1ps.rpt")] + paths) == 1
    output = capsys.readouterr().out
    assert "fail: setup_minus_1ps: negative setup slack -1.0 ps" in output
    assert "worst setup: -1.0 ps at setup_minus_1ps" in output


def test_main_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert timing.main(["--reports", str(tmp_path / "none.log")]) == 1
    assert "none.log" in capsys.readouterr().err
    assert timing.main(["--reports", str(CASES / "garbled.rpt")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_results_or_liberty_fail(tmp_path, capsys):
    assert timing.main(["--results", str(tmp_path), "--lib", str(ROOT / "lib"),
                        "--work", str(tmp_path / "work")]) == 1
    assert "6_final.odb: no odb" in capsys.readouterr().err
    (tmp_path / "6_final.odb").write_text("")
    (tmp_path / "6_final.spef").write_text("")
    assert timing.main(["--results", str(tmp_path), "--lib", str(tmp_path),
                        "--work", str(tmp_path / "work")]) == 1
    assert "ep12__tt_025C_1v80.lib: no liberty" in capsys.readouterr().err


def test_garbled_database_fails(tmp_path, capsys):
    (tmp_path / "6_final.odb").write_text("not a database\n")
    (tmp_path / "6_final.spef").write_text("*SPEF \"IEEE 1481-1998\"\n")
    code = timing.main(["--results", str(tmp_path), "--lib", str(ROOT / "lib"),
                        "--work", str(tmp_path / "work"), "--corners", "tt_025C_1v80"])
    error = capsys.readouterr().err
    print(error.strip().splitlines()[0])
    assert code == 1
    assert "openroad stopped at tt_025C_1v80" in error
