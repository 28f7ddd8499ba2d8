# Shared fixtures

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from epstick import build  # noqa: E402


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    # Take the library that make check has just built, or build every cell
    # once into a folder of the test run's own
    given = os.environ.get("EPSTICK_BUILT")
    if given:
        out = Path(given)
        missing = [source.name for source in build.find_cells(ROOT / "cells")
                   if not (out / "gds" / f"{source.name}.gds").is_file()]
        if missing:
            pytest.fail(f"EPSTICK_BUILT={out} holds no GDS of {', '.join(missing)}")
        print(f"\nusing the library built in {out}")
        return out
    out = tmp_path_factory.mktemp("build")
    print(f"\nbuilding the library into {out}")
    build.build(out)
    return out


@pytest.fixture(scope="session")
def sources():
    return build.find_cells(ROOT / "cells")


@pytest.fixture(scope="session")
def built_cases(tmp_path_factory):
    # Take the larger cases that make check has just built, or build each
    # once into a folder of the test run's own; a case with no views is a
    # failed build
    from test_larger import CASES, build_case, missing_views

    given = os.environ.get("EPSTICK_CASES")
    if given:
        out = Path(given)
        print(f"\nusing the larger cases built in {out}")
        return out, {path.stem: missing_views(out, path.stem) for path in CASES}
    out = tmp_path_factory.mktemp("cases")
    return out, {path.stem: build_case(path, out) for path in CASES}
