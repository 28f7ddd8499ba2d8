# Magic views: round trip by XOR and Magic's full DRC

import gdstk
import pytest

from epstick import magview
from epstick.template import EP12


@pytest.fixture(scope="module")
def round_trip(built, sources, tmp_path_factory):
    # Write each .mag back to GDS with Magic, then read that GDS into Magic again
    out = tmp_path_factory.mktemp("magic")
    for source in sources:
        print(f"round trip of {source.name}")
        magview.mag_to_gds(built / "mag" / f"{source.name}.mag", source.name,
                           out / "gds" / f"{source.name}.gds")
        magview.gds_to_mag(out / "gds" / f"{source.name}.gds", source.name,
                           out / "mag" / f"{source.name}.mag")
    return out


def cell_width(gds_path, name):
    library = gdstk.read_gds(str(gds_path))
    cell = next(cell for cell in library.cells if cell.name == name)
    marker = EP12.layers["areaid.standardc"]
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == marker]
    return boxes[0][1][0]


def test_every_cell_survives_the_round_trip(built, sources, round_trip):
    for source in sources:
        areas = magview.xor_areas(built / "gds" / f"{source.name}.gds",
                                  round_trip / "gds" / f"{source.name}.gds",
                                  source.name, EP12)
        print(source.name, areas)
        assert set(areas) == set(magview.ROUND_TRIP_LAYERS)
        assert all(area == 0 for area in areas.values()), (source.name, areas)


def test_every_cell_is_clean_between_taps(built, sources, round_trip, tmp_path):
    tap = ("ep12_tap", cell_width(built / "gds" / "ep12_tap.gds", "ep12_tap"))
    for source in sources:
        cell = (source.name, cell_width(built / "gds" / f"{source.name}.gds", source.name))
        count, log = magview.row_drc(round_trip / "mag", [tap, cell, tap],
                                     tmp_path / source.name)
        print(f"{source.name}: {count} Magic DRC errors between taps")
        assert count == 0, log[-3000:]


def test_filler_without_tap_fails_nwell_4(built, round_trip, tmp_path):
    # The nwell of a filler alone holds no tap, which Magic's full rules refuse
    width = cell_width(built / "gds" / "ep12_fill_1.gds", "ep12_fill_1")
    count, log = magview.row_drc(round_trip / "mag", [("ep12_fill_1", width)], tmp_path)
    assert count == 1 and "nwell.4" in log


def test_one_grid_step_shows_in_the_xor(built, tmp_path):
    # Move one mcon of the tap by 0.005 um
    library = gdstk.read_gds(str(built / "gds" / "ep12_tap.gds"))
    cell = library.cells[0]
    mcon = EP12.layers["mcon"]
    shape = next(p for p in cell.polygons if (p.layer, p.datatype) == mcon)
    shape.translate(0.005, 0)
    library.write_gds(str(tmp_path / "ep12_tap.gds"))
    areas = magview.xor_areas(built / "gds" / "ep12_tap.gds", tmp_path / "ep12_tap.gds",
                              "ep12_tap", EP12)
    assert areas["mcon"] == pytest.approx(2 * 0.005 * 0.17)
    assert all(area == 0 for name, area in areas.items() if name != "mcon")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(magview.MagicError, match="no such GDS"):
        magview.gds_to_mag(tmp_path / "none.gds", "ep12_tap", tmp_path / "ep12_tap.mag")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(bytes(range(7, 250)))
    with pytest.raises(magview.MagicError):
        magview.gds_to_mag(tmp_path / "bad.gds", "ep12_tap", tmp_path / "ep12_tap.mag")
    assert not (tmp_path / "ep12_tap.mag").exists()


def test_gds_without_the_cell_fails(built, tmp_path):
    with pytest.raises(magview.MagicError, match="no cell ep12_nothing"):
        magview.gds_to_mag(built / "gds" / "ep12_tap.gds", "ep12_nothing",
                           tmp_path / "ep12_nothing.mag")


def test_garbled_mag_fails(tmp_path):
    (tmp_path / "ep12_bad.mag").write_text("magic\ntech sky130A\n<< nolayer >>\nrect a b\n")
    with pytest.raises(magview.MagicError):
        magview.mag_to_gds(tmp_path / "ep12_bad.mag", "ep12_bad", tmp_path / "out.gds")


def test_missing_part_of_a_row_fails(built, tmp_path):
    with pytest.raises(magview.MagicError, match="could not be read"):
        magview.row_drc(built / "mag", [("ep12_tap", 0.46), ("ep12_none", 0.46)], tmp_path)
