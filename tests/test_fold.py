# Folding at the finger limits

import math

import pytest

from epstick.devices import Device
from epstick.fold import FoldError, fold, fold_all
from epstick.template import EP12, derive


def device(kind, width, name="m"):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8_hvt"
    return Device(name, kind, model, "d", "g", "s", "VNB" if kind == "n" else "VPB", width, 0.15)


@pytest.mark.parametrize("kind, width, widths", [
    ("n", 1.00, [1.00]),                   # exactly the largest n finger
    ("n", 1.005, [0.505, 0.50]),           # one grid step past it, split unevenly
    ("n", 1.01, [0.505, 0.505]),
    ("p", 1.24, [1.24]),                   # exactly the largest p finger
    ("p", 1.245, [0.625, 0.62]),
    ("n", 1.30, [0.65, 0.65]),             # ep12_buf_2's output pull-down
    ("p", 2.00, [1.00, 1.00]),             # and its pull-up
    ("p", 2.60, [0.87, 0.865, 0.865]),     # an equal split would be 0.86667
    ("n", 2.05, [0.685, 0.685, 0.68]),
    ("n", 0.42, [0.42]),                   # the smallest finger
    ("n", 2.01, [0.67, 0.67, 0.67]),
])
def test_fold_limits(kind, width, widths):
    result = fold(device(kind, width))
    print(f"{kind} {width} um: {[finger.width for finger in result]}")
    assert [finger.width for finger in result] == pytest.approx(widths)
    assert [finger.index for finger in result] == list(range(len(widths)))
    assert sum(finger.width for finger in result) == pytest.approx(width)
    assert max(widths) - min(widths) <= 0.005 + 1e-9


def test_fewest_fingers_that_fit():
    # Every width from the smallest n finger to five times the largest, on the grid
    for steps in range(84, 1001):
        width = round(steps * 0.005, 6)
        result = fold(device("n", width))
        assert len(result) == max(1, math.ceil(width / 1.00 - 1e-9)), width
        assert all(finger.width <= 1.00 + 1e-9 for finger in result), width


def test_below_the_smallest_finger_fails():
    with pytest.raises(FoldError, match="ep12_x.m_low: .*below the smallest"):
        fold(device("n", 0.415, "m_low"), cell="ep12_x")


def test_width_off_the_grid_fails():
    with pytest.raises(FoldError, match="ep12_x.m: 1.0025 um is off the 0.005 um grid"):
        fold_all([device("n", 1.0025)], cell="ep12_x")


@pytest.mark.parametrize("width", [float("nan"), -0.65, 0.0, "0.65", None])
def test_garbled_width_fails(width):
    with pytest.raises(FoldError, match="not a positive number"):
        fold(device("n", width))


def test_split_below_the_smallest_finger_fails():
    # A row whose largest n finger (0.60 um) is under twice the smallest
    narrow = derive(EP12, ndiff_top=0.835)
    assert fold(device("n", 0.60), narrow)[0].width == pytest.approx(0.60)
    with pytest.raises(FoldError, match="0.605 um in 2 fingers gives n fingers of 0.3 um"):
        fold(device("n", 0.605), narrow)
