# What both characterisers share: ramps, workers and the direction of imports

import ast
import os
from pathlib import Path

import pytest

from epstick import charbase, seqchar

ROOT = Path(__file__).resolve().parent.parent


def test_ramp_of_a_hand_figure():
    # 0.6 ns of 20% to 80% slew is a 1.0 ns ramp from rail to rail
    assert charbase.ramp_of(0.6) == pytest.approx(1.0, rel=1e-12)
    assert seqchar.ramp_of(0.6) == pytest.approx(1.0e-9, rel=1e-12)


def test_flip_flop_benches_use_the_hand_ramp():
    # The first constraint slew, 10 ps, is a ramp of 16.67 ps
    assert seqchar.ramp_of(seqchar.CONSTRAINT_SLEWS[0]) == pytest.approx(16.6667e-12, rel=1e-4)


def test_workers_follow_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert charbase.workers(28) == 2
    assert charbase.workers(1) == 1


def test_workers_asked_for_stand():
    assert charbase.workers(28, 3) == 3


@pytest.mark.parametrize("asked", [0, -1])
def test_no_workers_fails(asked):
    with pytest.raises(charbase.CharacterizeError, match="at least one"):
        charbase.workers(4, asked)


def imported(name):
    tree = ast.parse((ROOT / "epstick" / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "epstick":
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("epstick."):
            found.add(node.module.split(".", 1)[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".", 1)[1] for alias in node.names
                         if alias.name.startswith("epstick."))
    return found


def test_imports_run_one_way():
    # charbase imports neither characteriser; seqchar never imports characterize
    assert not imported("charbase") & {"characterize", "seqchar"}
    assert "characterize" not in imported("seqchar")
    assert "seqchar" in imported("characterize")
