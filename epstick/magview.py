# Magic views: Magic reads the GDS with the kit's tech file and saves the cell

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk


class MagicError(Exception):
    pass


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    rc = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rc.is_file():
        raise MagicError(f"{rc}: the kit's magicrc is missing")
    return rc


def run_magic(script, work_dir, timeout=300, fatal=()):
    # Batch Magic with the kit's set-up; any Tcl error stops it
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    script_path = work / "run.tcl"
    script_path.write_text(script + "\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script_path)]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                            timeout=timeout, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (work / "magic.log").write_text(log)
    failed = [text for text in ("Error while reading", "\nError") + tuple(fatal) if text in log]
    if result.returncode != 0 or failed:
        raise MagicError(f"magic failed in {work} (see magic.log)\n{log[-2000:]}")
    return log


def require_cell(cell):
    # Stop when the GDS did not hold the cell
    return (f"if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} "
            f"{{puts stderr \"Error: no cell {cell} was read\"; exit 2}}")


# What Magic prints when load made a new empty cell instead of reading one
LOAD_FAILURES = ("format error", "couldn't be read", "Creating new cell")


def gds_to_mag(gds_path, cell, mag_path):
    gds_path, mag_path = Path(gds_path).resolve(), Path(mag_path).resolve()
    if not gds_path.is_file():
        raise MagicError(f"{gds_path}: no such GDS")
    mag_path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        run_magic("\n".join([
            "gds readonly false",
            "gds maskhints yes",
            f"gds read {gds_path}",
            require_cell(cell),
            f"load {cell}",
            f"save {mag_path.with_suffix('')}",
        ]), work)
    if not mag_path.is_file():
        raise MagicError(f"magic wrote no {mag_path}")
    return mag_path


def mag_to_gds(mag_path, cell, gds_path):
    mag_path, gds_path = Path(mag_path).resolve(), Path(gds_path).resolve()
    if not mag_path.is_file():
        raise MagicError(f"{mag_path}: no such .mag")
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        run_magic("\n".join([
            f"addpath {mag_path.parent}",
            f"load {cell}",
            f"gds write {gds_path}",
        ]), work, fatal=LOAD_FAILURES)
    if not gds_path.is_file():
        raise MagicError(f"magic wrote no {gds_path}")
    return gds_path


# Layers that Magic writes back as drawn; it regenerates nsdm, psdm, npc and hvtp
ROUND_TRIP_LAYERS = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1",
                     "areaid.standardc")


def layer_shapes(gds_path, cell_name, layer):
    library = gdstk.read_gds(str(gds_path))
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if not cells:
        raise MagicError(f"{gds_path}: no cell named {cell_name}")
    flat = cells[0].copy(cell_name).flatten()
    number, datatype = layer
    return [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]


def xor_areas(gds_a, gds_b, cell_name, template, layers=ROUND_TRIP_LAYERS):
    # Area of the XOR of two GDS files on each layer, in um2
    areas = {}
    for name in layers:
        layer = template.layers[name]
        first = layer_shapes(gds_a, cell_name, layer)
        second = layer_shapes(gds_b, cell_name, layer)
        difference = gdstk.boolean(first, second, "xor")
        areas[name] = round(sum(p.area() for p in difference), 6)
    return areas


def row_drc(mag_dir, cells, work_dir, row="ep12_row"):
    # Magic's full DRC on (cell, width in um) placed side by side in one flattened row
    mag_dir = Path(mag_dir).resolve()
    lines = [f"addpath {mag_dir}"]
    for name, _ in cells:
        lines.append(f"load {name}")
    lines += ["puts \"epstick: parts loaded\"", f"load {row} -force", "box 0 0 0 0"]
    x = 0.0
    for name, width in cells:
        lines += [f"box position {x:.3f}um 0um", f"getcell {name}"]
        x += width
    lines += [
        f"flatten {row}_flat",
        f"load {row}_flat",
        "drc style drc(full)",
        "select top cell",
        "drc check",
        "drc catchup",
        "puts \"drc_total = [drc list count total]\"",
        "puts \"drc_why = [drc listall why]\"",
    ]
    log = run_magic("\n".join(lines), work_dir)
    parts = log.split("epstick: parts loaded")[0]
    failed = [text for text in LOAD_FAILURES if text in parts]
    if failed:
        raise MagicError(f"{row}: a part could not be read ({failed[0]}); see {work_dir}")
    for line in log.splitlines():
        if line.startswith("drc_total = "):
            return int(line.split("=")[1]), log
    raise MagicError(f"{row}: Magic printed no DRC count")
