# Larger cells built from their sources alone

import shutil
import sys
import time
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from epstick import platform, sticks  # noqa: E402
from epstick.build import BuildError, CellSource, build_cell  # noqa: E402
from epstick.template import EP12  # noqa: E402

LARGER = Path(__file__).parent / "cases" / "larger"
CASES = sorted(LARGER.glob("ep12_*.py"))
CONFIG = LARGER / "cases.toml"
PENDING = ROOT / "signoff" / "pending"
PREFIX = "epstick:cases:"
VIEWS = ("spice/{}.spice", "sticks/{}.stk", "gds/{}.gds", "mag/{}.mag", "lef/{}.lef")


def pending_rows(prefix=PREFIX):
    # Read the rows under one key prefix, as {rest of key: reason}
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and not words[0].startswith("#") and words[0].startswith(prefix):
            rows[words[0].removeprefix(prefix)] = words[1].strip() if len(words) > 1 else ""
    return rows


def missing_views(out, name):
    # The views of a case that its build left out, as an error, or None
    missing = [view.format(name) for view in VIEWS if not (out / view.format(name)).is_file()]
    return f"no view {', '.join(missing)}" if missing else None


def build_case(path, out):
    # Any exception is a failed build; one that is no BuildError keeps its type
    name = path.stem
    print(f"{name}: building into {out}", flush=True)
    started = time.monotonic()
    error = None
    try:
        build_cell(CellSource(path), out, "all", EP12)
        error = missing_views(out, name)
    except BuildError as exception:
        error = str(exception)
    except Exception as exception:
        error = f"{type(exception).__name__}: {exception}"
    seconds = time.monotonic() - started
    print(f"{name}: {'failed: ' + error if error else 'built'} in {seconds:.1f} s", flush=True)
    return error


def judge(name, error, rows):
    # A failure needs its row, and a row needs its failure
    if error and name not in rows:
        return f"{name} failed with no row {PREFIX}{name} in signoff/pending: {error}"
    if not error and name in rows:
        return f"{name} now builds clean; remove its row {PREFIX}{name} from signoff/pending"
    if error:
        print(f"{name}: listed miss ({rows[name]})", flush=True)
    return None


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_case_builds_or_is_listed(path, built_cases):
    error = built_cases[1][path.stem]
    fault = judge(path.stem, error, pending_rows())
    assert fault is None, fault


def lef_rects(text, section, layer):
    # Rectangles of one layer in the OBS or a PIN section of a LEF
    rects, inside, current = [], False, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("OBS", "PIN"):
            inside = words[0] == section
        elif words[0] == "END" and len(words) == 1 and inside:
            inside = False
        elif inside and words[0] == "LAYER":
            current = words[1]
        elif inside and words[0] == "RECT" and current == layer:
            rects.append(tuple(float(word) for word in words[1:5]))
        elif inside and words[0] == "POLYGON" and current == layer:
            numbers = [float(word) for word in words[1:-1] if word != ";"]
            xs, ys = numbers[0::2], numbers[1::2]
            rects.append((min(xs), min(ys), max(xs), max(ys)))
    return rects


def test_met1_case_has_its_met1_in_obs(built_cases):
    # ep12_a22oi_1 needs met1, and every met1 shape off the rails is an obstruction
    out, errors = built_cases
    assert errors["ep12_a22oi_1"] is None, errors["ep12_a22oi_1"]
    library = gdstk.read_gds(str(out / "gds" / "ep12_a22oi_1.gds"))
    inner = [polygon.bounding_box() for polygon in library.top_level()[0].polygons
             if (polygon.layer, polygon.datatype) == EP12.layers["met1"]
             and polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1] < 0.47]
    print(f"ep12_a22oi_1: {len(inner)} met1 shapes off the rails")
    assert inner
    obstructions = lef_rects((out / "lef" / "ep12_a22oi_1.lef").read_text(), "OBS", "met1")
    for (x0, y0), (x1, y1) in inner:
        assert any(a <= x0 + 1e-6 and b <= y0 + 1e-6 and x1 <= c + 1e-6 and y1 <= d + 1e-6
                   for a, b, c, d in obstructions), (x0, y0, x1, y1)


def test_a21oi_2_takes_the_kits_width_with_no_break(built_cases):
    # Two fingers a device: free fingers reach no break and sky130_fd_sc_hd__a21oi_2's 7 sites
    out, errors = built_cases
    assert errors["ep12_a21oi_2"] is None, errors["ep12_a21oi_2"]
    lef = (out / "lef" / "ep12_a21oi_2.lef").read_text()
    size = next(line.split() for line in lef.splitlines() if line.strip().startswith("SIZE"))
    sites = round(float(size[1]) / EP12.site_width)
    diagram = sticks.read((out / "sticks" / "ep12_a21oi_2.stk").read_text(), "ep12_a21oi_2")
    print(f"ep12_a21oi_2: {sites} sites, {len(diagram.breaks())} breaks")
    assert (sites, len(diagram.breaks())) == (7, 0)


def test_every_row_names_a_case():
    names = {path.stem for path in CASES}
    strangers = sorted(set(pending_rows()) - names)
    assert not strangers, f"rows for no case in tests/cases/larger: {strangers}"


def test_every_row_gives_a_reason():
    bare = sorted(name for name, reason in pending_rows().items() if len(reason.split()) < 3)
    assert not bare, f"rows with no reason: {bare}"


def test_build_misses_are_open_in_signoff():
    # A case with no views fails drc, lvs and lef as well, under the configuration's own name
    signoff_rows = pending_rows(f"{CONFIG.stem}:")
    missing = sorted(f"{CONFIG.stem}:{check}:{name}" for name in pending_rows()
                     for check in ("drc", "lvs", "lef") if f"{check}:{name}" not in signoff_rows)
    assert not missing, f"build misses with no sign-off row: {missing}"


def main(argv):
    # Build every case into one folder for the sign-off run
    if len(argv) != 1:
        print("usage: python tests/test_larger.py OUT", file=sys.stderr)
        return 2
    out = Path(argv[0])

    # Empty the folder, so a case that fails now leaves no views of an earlier build
    if out.exists():
        shutil.rmtree(out)
    EP12.check()

    # Write the site LEF that every case's LEF refers to
    (out / "lef").mkdir(parents=True)
    (out / "lef" / f"{EP12.name}_site.lef").write_text(platform.site_lef(EP12))

    # Build each case, keeping on past a failure
    rows = pending_rows()
    faults = []
    started = time.monotonic()
    for index, path in enumerate(CASES, 1):
        print(f"[{index}/{len(CASES)}]", end=" ", flush=True)
        fault = judge(path.stem, build_case(path, out), rows)
        if fault:
            faults.append(fault)
    print(f"{len(CASES)} cases in {time.monotonic() - started:.1f} s", flush=True)

    # Fail on an unlisted miss or a stale row
    for fault in faults:
        print(f"error: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
