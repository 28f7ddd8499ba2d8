# Folding at the finger limits

import pytest

from epstick.devices import Device
from epstick.fold import FoldError, fold


def device(kind, width):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8_hvt"
    return Device("m", kind, model, "d", "g", "s", "VNB" if kind == "n" else "VPB", width, 0.15)


@pytest.mark.parametrize("kind, width, fingers, each", [
    ("n", 1.00, 1, 1.00),      # exactly the largest n finger
    ("n", 1.01, 2, 0.505),     # 0.01 um wider
    ("p", 1.24, 1, 1.24),      # exactly the largest p finger
    ("p", 1.25, 2, 0.625),
    ("n", 1.30, 2, 0.65),      # ep12_buf_2's output pull-down
    ("p", 2.00, 2, 1.00),      # and its pull-up
    ("n", 0.42, 1, 0.42),      # the smallest finger
    ("n", 2.01, 3, 0.67),
])
def test_fold_limits(kind, width, fingers, each):
    result = fold(device(kind, width))
    assert len(result) == fingers
    assert all(finger.width == pytest.approx(each) for finger in result)
    assert [finger.index for finger in result] == list(range(fingers))


def test_below_the_smallest_finger_fails():
    with pytest.raises(FoldError, match="below the smallest"):
        fold(device("n", 0.415))


def test_finger_off_the_grid_fails():
    with pytest.raises(FoldError, match="grid"):
        fold(device("n", 1.005))
