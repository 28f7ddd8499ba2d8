# Planted faults: each patch applies to a copy and its build completes

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def copy_project(target):
    for name in ("epstick", "cells", "tests", "Makefile"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, target / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target / name)


def apply(patch, target):
    if shutil.which("patch") is None:
        pytest.fail("the patch command is not installed")
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                            cwd=target, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", sorted(path.name for path in (ROOT / "tests" / "faults").glob("*.patch")))
def test_patch_says_it_is_a_deliberate_bug(patch):
    first = (ROOT / "tests" / "faults" / patch).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


def test_swapped_finger_still_builds_to_layout(tmp_path):
    # Review finding 7: the layout build completes, so only lvs can catch it
    copy_project(tmp_path)
    apply("swap_source_drain.patch", tmp_path)
    print("building ep12_a21oi_1 to layout with the swap planted")
    result = subprocess.run([sys.executable, "-m", "epstick", "--to", "layout",
                             "--out", str(tmp_path / "build"), "ep12_a21oi_1"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    diagram = (tmp_path / "build" / "sticks" / "ep12_a21oi_1.stk").read_text()
    assert "VDD A1 VDD" in " ".join(diagram.split())
    for view in ("gds", "mag", "lef"):
        assert list((tmp_path / "build" / view).glob("ep12_a21oi_1.*")), view
