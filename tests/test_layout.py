# Transistor-cell layout: antenna areas, the cut-column slice and an unroutable cell

import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

from epstick import build, devices, fold, layout, magview, order
from epstick.route import RouteError
from epstick.template import EP12

CASES = Path(__file__).parent / "cases"


def load(path):
    spec = importlib.util.spec_from_file_location(f"layout_case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def antenna(lef_text, pin, kind):
    block = lef_text.split(f"PIN {pin}\n")[1].split(f"END {pin}")[0]
    match = re.search(rf"ANTENNA{kind}AREA ([\d.]+) ;", block)
    return float(match.group(1)) if match else None


def test_inverter_antenna_areas_by_hand(built):
    # Gate: W times L of both devices. Drain: each finger's width times the
    # contacted end, licon.11 in a standard cell (0.05) + licon (0.17) + licon.5a (0.04).
    text = (built / "lef" / "ep12_inv_1.lef").read_text()
    assert antenna(text, "A", "GATE") == pytest.approx(0.65 * 0.15 + 1.00 * 0.15, abs=1e-6)
    assert antenna(text, "Y", "DIFF") == pytest.approx((0.05 + 0.17 + 0.04) * (0.65 + 1.00),
                                                       abs=1e-6)
    assert antenna(text, "A", "DIFF") is None and antenna(text, "Y", "GATE") is None


def test_tie_antenna_areas_by_hand(built):
    # LO drives the HI pull-up's gate and sits on the pull-down's drain
    text = (built / "lef" / "ep12_tie.lef").read_text()
    assert antenna(text, "LO", "GATE") == pytest.approx(1.00 * 0.15, abs=1e-6)
    assert antenna(text, "LO", "DIFF") == pytest.approx(0.26 * 0.65, abs=1e-6)
    assert antenna(text, "HI", "DIFF") == pytest.approx(0.26 * 1.00, abs=1e-6)


def test_cell_widths(built):
    for name, sites in (("ep12_inv_1", 3), ("ep12_tie", 3)):
        text = (built / "lef" / f"{name}.lef").read_text()
        assert f"SIZE {sites * 0.46:.3f} BY 4.080 ;" in text


@pytest.fixture(scope="module")
def slice_cell():
    # Columns given by hand: shared, cut, shared
    source = load(CASES / "slices" / "ep12_slice.py")
    module = source.ep12_slice
    fingers = {finger.device.name: finger
               for finger in fold.fold_all(devices.read_devices(module))}
    columns = [order.Column(fingers[p], fingers[n]) for p, n in source.COLUMNS]
    return module, columns, order.sticks_of("ep12_slice", columns)


@pytest.mark.parametrize("phase", [0, 1])
def test_slice_is_clean_in_magic(slice_cell, built, tmp_path, phase):
    module, columns, diagram = slice_cell
    drawn = layout.draw("ep12_slice", diagram, columns, list(module.ports), phase)
    pad_tracks = sorted({y for _, y in drawn.pins.values()})
    assert pad_tracks == [EP12.contact_track_n, EP12.contact_track_p]
    library = gdstk.Library()
    library.add(drawn.cell)
    library.write_gds(str(tmp_path / "ep12_slice.gds"))
    magview.gds_to_mag(tmp_path / "ep12_slice.gds", "ep12_slice", tmp_path / "mag" / "ep12_slice.mag")
    magview.gds_to_mag(built / "gds" / "ep12_tap.gds", "ep12_tap", tmp_path / "mag" / "ep12_tap.mag")
    row = [("ep12_tap", 0.46), ("ep12_slice", drawn.width), ("ep12_tap", 0.46)]
    count, log = magview.row_drc(tmp_path / "mag", row, tmp_path / "drc")
    print(f"slice, phase {phase}: {count} Magic DRC errors")
    assert count == 0, [line for line in log.splitlines() if "drc_why" in line]


def test_cut_column_has_two_poly_pieces(slice_cell):
    module, columns, diagram = slice_cell
    drawn = layout.draw("ep12_slice", diagram, columns, list(module.ports), 0)
    poly = EP12.layers["poly"]
    lines = [p for p in drawn.cell.polygons if (p.layer, p.datatype) == poly
             and abs((p.bounding_box()[1][0] - p.bounding_box()[0][0]) - 0.15) < 1e-6]
    xs = sorted({round(p.bounding_box()[0][0], 3) for p in lines})
    assert len(xs) == 3
    cut = [p for p in lines if round(p.bounding_box()[0][0], 3) == xs[1]]
    assert len(cut) == 2


def test_unroutable_cell_stops_the_build(tmp_path):
    source = build.CellSource(CASES / "unroutable" / "ep12_crossed.py")
    # The greedy router names the net it could not route; a stalled negotiation
    # names the nets that still share places
    with pytest.raises(build.BuildError, match=r"ep12_crossed: route: (net \w+ cannot be "
                       r"routed on li1 or met1|nets [\w, ]+ still share \d+ places)"):
        build.build_cell(source, tmp_path, "all", EP12)
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


def test_same_track_pads_keep_li_spacing(slice_cell):
    module, columns, diagram = slice_cell
    drawn = layout.draw("ep12_slice", diagram, columns, list(module.ports), 0)
    layout.check_spacing("ep12_slice", drawn.li1, EP12)
    moved = list(drawn.li1)
    pad = next(shape for shape in moved if shape.net == "C")
    near = next(shape for shape in moved if shape.net == "A"
                and abs(shape.y0 - pad.y0) < 1e-6)
    shifted = type(pad)(near.x1 + 0.165, pad.y0, near.x1 + 0.165 + (pad.x1 - pad.x0), pad.y1, "C")
    with pytest.raises(RouteError, match="apart"):
        layout.check_spacing("ep12_slice", moved + [shifted], EP12)


def test_decap_gate_fills_its_sites():
    from epstick.special import decap_devices
    n_width, p_width, length = decap_devices(4)
    assert (n_width, p_width) == (1.00, 1.24)
    assert length == pytest.approx(4 * 0.46 - 0.27 - 2 * (0.05 + 0.17 + 0.04))
    with pytest.raises(ValueError, match="no room"):
        decap_devices(1)


def test_diode_antenna_area_by_hand(built):
    # The n diffusion fills two sites less difftap.3 (0.92 - 0.27) by the n band (1.00)
    text = (built / "lef" / "ep12_diode_2.lef").read_text()
    assert "CLASS CORE ANTENNACELL ;" in text
    assert antenna(text, "DIODE", "DIFF") == pytest.approx((0.92 - 0.27) * 1.00, abs=1e-6)
    spice = (built / "spice" / "ep12_diode_2.spice").read_text()
    assert "perim=3.3 area=0.65" in spice


def test_decap_8_gate_length():
    from epstick.special import decap_devices
    assert decap_devices(8)[2] == pytest.approx(8 * 0.46 - 0.27 - 2 * (0.05 + 0.17 + 0.04))
