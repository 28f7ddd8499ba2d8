# Cell targets and the CELLS selection

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from epstick import breaks, build, characterize, datasheet, sticks, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "targets"
PAIR = ["ep12_inv_1", "ep12_nand2_1"]
LIBRARY = sorted(path.stem for path in (ROOT / "cells").glob("ep12_*.py"))


def make(*arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    print(f"make {' '.join(arguments)}")

    # Drop the flags of a make that runs pytest, or its CELLS would reach this one
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def epstick_commands(text):
    # The cell or option that each python -m epstick line of a dry run builds
    return [line.split()[-1] for line in text.splitlines() if " -m epstick " in f"{line} "]


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    # Build two cells alone, into a folder of the module's own
    out = tmp_path_factory.mktemp("pair")
    print(f"\nbuilding {' '.join(PAIR)} into {out}")
    assert build.main(["--out", str(out), *PAIR]) == 0
    return out


@pytest.fixture
def empty_liberty(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n}\n")
    return path


def test_build_writes_the_named_cells_alone(pair):
    built = sorted(path.relative_to(pair).as_posix() for path in pair.rglob("*") if path.is_file())
    print(f"built: {' '.join(built)}")
    assert built == sorted(f"{view}/{name}.{suffix}" for name in PAIR for view, suffix in
                           (("gds", "gds"), ("lef", "lef"), ("mag", "mag"), ("spice", "spice"),
                            ("sticks", "stk")))


def test_platform_is_written_alone(tmp_path):
    assert build.main(["--out", str(tmp_path), "--platform"]) == 0
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*")
                     if path.is_file())
    print(f"written: {' '.join(written)}")
    assert "lef/ep12_site.lef" in written
    assert all(name == "lef/ep12_site.lef" or name.startswith("platform/ep12/") for name in written)


def test_breaks_check_the_named_cells_alone(pair, tmp_path):
    report = tmp_path / "breaks.md"
    assert breaks.main(["--sticks", str(pair / "sticks"), "--report", str(report),
                        *PAIR, "ep12_tap"]) == 0
    rows = [line.split("|")[1].strip() for line in report.read_text().splitlines()
            if line.startswith("| ep12_")]
    assert rows == PAIR


def test_characterizer_takes_the_named_cells_alone(pair, monkeypatch):
    models = characterize.cell_models(pair / "lef", ["ep12_nand2_1"])
    assert [model.name for model in models] == ["ep12_nand2_1"]

    # Check that the command line hands the names on, without running ngspice
    calls = []
    monkeypatch.setattr(characterize, "characterize", lambda *args: calls.append(args))
    assert characterize.main(["tt_025C_1v80", "ss_100C_1v60", "--cells", *PAIR]) == 0
    assert calls[0][0] == ["tt_025C_1v80", "ss_100C_1v60"] and calls[0][-1] == PAIR


def test_verilog_writes_the_named_cells_alone(tmp_path, empty_liberty):
    out = tmp_path / "verilog"
    assert verilog.main(["--lib", str(empty_liberty), "--out", str(out),
                         "ep12_tap", "ep12_fill_1"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["ep12_fill_1.v", "ep12_tap.v"]


def test_datasheets_take_the_named_cells_alone(capsys):
    assert datasheet.partners(["ep12_nand2_1", "ep12_tap"]) == {
        "ep12_nand2_1": "sky130_fd_sc_hd__nand2_1",
        "ep12_tap": "sky130_fd_sc_hd__tapvpwrvgnd_1",
    }
    assert datasheet.main(["--partners", "ep12_nand2_1"]) == 0
    assert capsys.readouterr().out.split() == ["sky130_fd_sc_hd__nand2_1"]


def test_unknown_cell_fails_in_every_tool(tmp_path, empty_liberty, capsys):
    runs = {
        "build": lambda: build.main(["--out", str(tmp_path / "build"), "ep12_inv_1", "ep12_nothing"]),
        "breaks": lambda: breaks.main(["--sticks", str(tmp_path), "--report",
                                       str(tmp_path / "breaks.md"), "ep12_nothing"]),
        "characterize": lambda: characterize.main(["tt_025C_1v80", "--lef", str(tmp_path),
                                                   "--cells", "ep12_nothing"]),
        "verilog": lambda: verilog.main(["--lib", str(empty_liberty), "--out",
                                         str(tmp_path / "verilog"), "ep12_nothing"]),
        "datasheet": lambda: datasheet.main(["--partners", "ep12_nothing"]),
    }
    for tool, run in runs.items():
        print(f"{tool} with ep12_nothing")
        assert run() == 1, tool
        assert "no source for ep12_nothing" in capsys.readouterr().err, tool
    assert not (tmp_path / "build").exists()


def test_make_refuses_an_unknown_cell():
    result = make("-n", "layout", "CELLS=ep12_inv_1 ep12_nothing")
    assert result.returncode != 0
    assert "CELLS names ep12_nothing, which has no source in cells/" in result.stderr


def test_failing_cell_names_itself_and_its_stage(tmp_path):
    print("building ep12_narrow, whose pull-down is narrower than a finger")
    result = subprocess.run([sys.executable, "-m", "epstick", "--sources", str(CASES),
                             "--out", str(tmp_path), "ep12_narrow"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stderr.splitlines()[-1].startswith("epstick: ep12_narrow: fold: ")
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


def test_stage_is_named_by_the_module_that_failed():
    with pytest.raises(build.CellError, match=r"^ep12_x: sticks: ") as caught:
        with build.stage("ep12_x", "route"):
            sticks.read("", "ep12_x.stk")
    assert caught.value.cell == "ep12_x" and caught.value.stage == "sticks"

    # Errors raised in the build itself keep the stage it gives
    with pytest.raises(build.CellError, match=r"^ep12_x: route: no order routes$"):
        with build.stage("ep12_x", "route"):
            raise build.BuildError("no order routes")


def test_make_has_one_target_a_cell():
    result = make("-n", "-B", "layout")
    assert result.returncode == 0, result.stderr
    commands = epstick_commands(result.stdout)
    print(f"dry run: {' '.join(commands)}")
    assert commands.count("--platform") == 1
    assert sorted(command for command in commands if command != "--platform") == LIBRARY

    result = make("-n", "-B", "layout", "CELLS=ep12_tie ep12_inv_1")
    assert result.returncode == 0, result.stderr
    assert sorted(epstick_commands(result.stdout)) == ["--platform", "ep12_inv_1", "ep12_tie"]


def test_make_hands_cells_to_every_tool():
    result = make("-n", "-B", "all", "CELLS=ep12_nand2_1")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    for tool, ending in (("epstick.breaks", " ep12_nand2_1"),
                         ("epstick.characterize", " --cells ep12_nand2_1"),
                         ("epstick.verilog", " ep12_nand2_1"),
                         ("epstick.datasheet", " ep12_nand2_1"),
                         ("signoff extract", " ep12_nand2_1 sky130_fd_sc_hd__nand2_1")):
        found = [line for line in lines if tool in line]
        print(f"{tool}: {found}")
        assert found and all(line.endswith(ending) for line in found), tool
