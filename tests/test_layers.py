# met1 of the first release: the rails alone; the flip-flop's in its OBS

import gdstk
import pytest

from epstick.template import EP12

MET1 = (EP12.layers["met1"], EP12.layers["met1.pin"])
OUTLINE = EP12.layers["areaid.standardc"]

# Compare on the cells' own database unit of 1 nm
PRECISION = 1e-3


def rails(width, template=EP12):
    half = template.rail_width / 2
    return [gdstk.rectangle((0, y - half), (width, y + half))
            for y in (0.0, template.row_height)]


def on_layers(cell, layers):
    # Flatten the references, so a sub-cell's shapes count as well
    return [polygon for polygon in cell.get_polygons(depth=None)
            if (polygon.layer, polygon.datatype) in layers]


def boxes(polygons):
    return ", ".join("({:.3f} {:.3f} {:.3f} {:.3f})".format(*low, *high)
                     for low, high in (polygon.bounding_box() for polygon in polygons))


def met1_faults(path, name, template=EP12):
    # List every way in which the cell's met1 differs from its two rails
    if not path.is_file():
        return [f"{name}: no GDS at {path}"]
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        return [f"{name}: {path} does not read as GDS ({error})"]
    tops = {cell.name: cell for cell in library.top_level()}
    if name not in tops:
        return [f"{name}: {path} has no top cell {name} (top cells: {sorted(tops) or 'none'})"]
    cell = tops[name]

    # Take the width from the standard-cell outline
    outline = on_layers(cell, {OUTLINE})
    if not outline:
        return [f"{name}: no areaid.standardc outline, so the rails cannot be placed"]
    (left, _), (width, _) = gdstk.Polygon(
        [point for polygon in outline for point in polygon.points]).bounding_box()
    if abs(left) > PRECISION / 2:
        return [f"{name}: the outline starts at x = {left:.3f}, not 0"]

    faults = []
    expected = rails(width, template)
    stray = gdstk.boolean(on_layers(cell, set(MET1)), expected, "not", precision=PRECISION)
    if stray:
        faults.append(f"{name}: met1 other than the rails at {boxes(stray)}")
    short = gdstk.boolean(expected, on_layers(cell, {MET1[0]}), "not", precision=PRECISION)
    if short:
        faults.append(f"{name}: rail met1 missing at {boxes(short)}")
    return faults


def test_first_release_has_met1_on_the_rails_only(built, sources):
    # The flip-flops are the second release, and need met1 inside the cell
    faults = []
    sources = [source for source in sources if not source.flipflop]
    for index, source in enumerate(sources, 1):
        found = met1_faults(built / "gds" / f"{source.name}.gds", source.name)
        print(f"[{index}/{len(sources)}] {source.name}: "
              f"{'; '.join(found) if found else 'met1 on the two rails only'}", flush=True)
        faults += found
    assert sources, "no cell in cells/"
    assert not faults, "\n".join(faults)


# Change one thing in a copy of a built cell
CELL = "ep12_inv_1"
WIDTH = 1.38
TOP = EP12.row_height + EP12.rail_width / 2
STEP = EP12.grid
M1, PIN = MET1


def add_box(low, high, layer=M1):
    def change(cell, library):
        cell.add(gdstk.rectangle(low, high, layer=layer[0], datatype=layer[1]))
    return change


def strip_met1(cell, library):
    cell.filter([M1, PIN], remove=True)


def short_rail(cell, library):
    strip_met1(cell, library)
    add_box((0, -0.24), (WIDTH - STEP, 0.24))(cell, library)
    add_box((0, 3.84), (WIDTH, TOP))(cell, library)


def in_sub_cell(cell, library):
    child = gdstk.Cell(f"{CELL}_part")
    child.add(gdstk.rectangle((0.60, 2.14), (0.78, 2.28), layer=M1[0], datatype=M1[1]))
    library.add(child)
    cell.add(gdstk.Reference(child))


CLEAN = {
    "unchanged": lambda cell, library: None,
    "copy of the VSS rail": add_box((0, -0.24), (WIDTH, 0.24)),
    "inside the VDD rail": add_box((0.10, 3.90), (0.50, 4.20)),
    "rail pin again": add_box((0, 3.84), (WIDTH, TOP), PIN),
}

FAULTY = {
    "via pad on a track": add_box((0.60, 2.14), (0.78, 2.28)),
    "one grid step in the middle": add_box((0.69, 2.04), (0.69 + STEP, 2.04 + STEP)),
    "met1 pin off the rails": add_box((0.60, 2.14), (0.78, 2.28), PIN),
    "abutting the VSS rail": add_box((0.20, 0.24), (0.60, 0.38)),
    "one step over the VSS rail": add_box((0.20, 0.00), (0.60, 0.24 + STEP)),
    "one step below the VDD rail": add_box((0.20, 3.84 - STEP), (0.60, 4.00)),
    "one step past the right side": add_box((WIDTH - 0.20, -0.24), (WIDTH + STEP, 0.24)),
    "one step past the left side": add_box((-STEP, 3.84), (0.20, TOP)),
    "rail one step short": short_rail,
    "no met1": strip_met1,
    "met1 in a sub-cell": in_sub_cell,
}


def copy_of(built, folder, change):
    library = gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"), unit=1e-6)
    cell = next(cell for cell in library.top_level() if cell.name == CELL)
    change(cell, library)
    path = folder / f"{CELL}.gds"
    library.write_gds(str(path))
    return path


def test_copied_cell_is_as_drawn(built):
    # Check the outline and rails that the changes below are placed for
    library = gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"), unit=1e-6)
    cell = library.top_level()[0]
    (left, bottom), (right, top) = on_layers(cell, {OUTLINE})[0].bounding_box()
    assert (left, bottom, right, top) == pytest.approx((0, 0, WIDTH, EP12.row_height))
    assert (EP12.rail_width, TOP) == pytest.approx((0.48, 4.32))


@pytest.mark.parametrize("case", CLEAN)
def test_met1_on_the_rails_passes(built, tmp_path, case):
    faults = met1_faults(copy_of(built, tmp_path, CLEAN[case]), CELL)
    print(f"{case}: {faults or 'passes'}")
    assert faults == []


@pytest.mark.parametrize("case", FAULTY)
def test_met1_past_the_rails_fails(built, tmp_path, case):
    faults = met1_faults(copy_of(built, tmp_path, FAULTY[case]), CELL)
    print(f"{case}: {faults or 'passes'}")
    assert faults


# Feed it files that gdstk cannot read
BAD_FILES = {
    "empty": lambda text: b"",
    "plain text": lambda text: b"not a GDS stream\n" * 8,
    "byte pattern": lambda text: bytes(range(256)) * 4,
    "first half": lambda text: text[:len(text) // 2],
    "no ENDLIB": lambda text: text[:-4],
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_unreadable_gds_fails(built, tmp_path, case):
    path = tmp_path / f"{CELL}.gds"
    path.write_bytes(BAD_FILES[case]((built / "gds" / f"{CELL}.gds").read_bytes()))
    faults = met1_faults(path, CELL)
    print(f"{case}: {faults or 'passes'}")
    assert faults


def test_missing_gds_fails(tmp_path):
    faults = met1_faults(tmp_path / f"{CELL}.gds", CELL)
    print(faults)
    assert faults


def test_other_top_cell_fails(built, tmp_path):
    library = gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"), unit=1e-6)
    library.top_level()[0].name = "ep12_other"
    path = tmp_path / f"{CELL}.gds"
    library.write_gds(str(path))
    faults = met1_faults(path, CELL)
    print(faults)
    assert faults


def test_flip_flop_met1_off_the_rails_is_obstruction(built):
    from test_larger import lef_rects

    name = "ep12_dfbbp_1"
    library = gdstk.read_gds(str(built / "gds" / f"{name}.gds"), unit=1e-6)
    cell = next(cell for cell in library.top_level() if cell.name == name)
    inner = [polygon.bounding_box() for polygon in on_layers(cell, {M1})
             if polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1] < 0.47]
    obstructions = lef_rects((built / "lef" / f"{name}.lef").read_text(), "OBS", "met1")
    print(f"{name}: {len(inner)} met1 shapes off the rails, {len(obstructions)} OBS rectangles")
    assert inner
    for (x0, y0), (x1, y1) in inner:
        assert any(a <= x0 + 1e-6 and b <= y0 + 1e-6 and x1 <= c + 1e-6 and y1 <= d + 1e-6
                   for a, b, c, d in obstructions), (x0, y0, x1, y1)
