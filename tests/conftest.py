# Shared fixtures

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from epstick import build  # noqa: E402


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    # Build every cell once, into a folder of the test run's own
    out = tmp_path_factory.mktemp("build")
    print(f"\nbuilding the library into {out}")
    build.build(out)
    return out


@pytest.fixture(scope="session")
def sources():
    return build.find_cells(ROOT / "cells")
