# LEF abstracts from the drawn cells

import gdstk
import pytest

from epstick import frame, lef, special
from epstick.template import EP12

FILL_PORTS = [(name, "INOUT") for name in ("VDD", "VSS", "VPB", "VNB")]


def macro(built, name):
    return (built / "lef" / f"{name}.lef").read_text()


def test_tap_abstract(built):
    text = macro(built, "ep12_tap")
    assert "CLASS CORE WELLTAP ;" in text and "SIZE 0.460 BY 4.080 ;" in text
    assert "SYMMETRY X Y ;" in text and "SITE unitep12 ;" in text
    assert "PIN VPB" not in text and "PIN VNB" not in text
    vdd = text.split("PIN VDD")[1].split("END VDD")[0]
    assert "USE POWER ;" in vdd and "RECT 0.000 3.840 0.460 4.320 ;" in vdd
    vss = text.split("PIN VSS")[1].split("END VSS")[0]
    assert "USE GROUND ;" in vss and "RECT 0.000 -0.240 0.460 0.240 ;" in vss
    assert "OBS" in text and "LAYER li1 ;" in text


def test_filler_abstract(built):
    text = macro(built, "ep12_fill_1")
    assert "CLASS CORE SPACER ;" in text
    order = [text.index(f"PIN {name}\n") for name in ("VDD", "VSS", "VPB", "VNB")]
    assert order == sorted(order)
    vpb = text.split("PIN VPB")[1].split("END VPB")[0]
    assert "LAYER nwell ;" in vpb and "RECT -0.190 2.405 0.650 4.270 ;" in vpb


def draw(name="ep12_fill_1"):
    return special.draw_fill(name, 1, EP12)


def test_label_off_its_shape_fails():
    cell = draw()
    frame.label(cell, EP12, "met1.label", "VDD", 0.23, 3.835)
    with pytest.raises(lef.LefError, match="lies on no met1"):
        lef.write_macro(cell, "CORE SPACER", FILL_PORTS)


def test_label_on_the_rail_edge_passes():
    cell = draw()
    frame.label(cell, EP12, "met1.label", "VDD", 0.23, 3.84)
    assert "PIN VDD" in lef.write_macro(cell, "CORE SPACER", FILL_PORTS)


def test_port_without_label_fails():
    with pytest.raises(lef.LefError, match="no labelled shape for port A"):
        lef.write_macro(draw(), "CORE SPACER", [("A", "INPUT")] + FILL_PORTS)


def test_label_of_no_port_fails():
    with pytest.raises(lef.LefError, match="names no port"):
        lef.write_macro(draw(), "CORE SPACER", FILL_PORTS[:2])


def test_missing_marker_fails():
    cell = gdstk.Cell("ep12_bare")
    frame.draw_rails(cell, 0.46, EP12)
    with pytest.raises(lef.LefError, match="areaid.standardc"):
        lef.write_macro(cell, "CORE SPACER", FILL_PORTS[:2])


def test_missing_cell_fails(built):
    with pytest.raises(lef.LefError, match="no top cell named ep12_none"):
        lef.read_cell(built / "gds" / "ep12_tap.gds", "ep12_none")
