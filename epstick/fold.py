# Folding devices into fingers that fit the row

import math
from dataclasses import dataclass

from epstick.devices import Device
from epstick.template import EP12


class FoldError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: Device
    index: int
    width: float

    @property
    def kind(self):
        return self.device.kind

    @property
    def gate(self):
        return self.device.gate

    @property
    def label(self):
        return f"{self.device.name}.{self.index}"


def limits(kind, template):
    if kind == "n":
        return template.min_finger_n, template.max_finger_n
    return template.min_finger_p, template.max_finger_p


def fold(device, template=EP12, cell=None):
    # The fewest fingers that fit, on the grid, differing by at most one grid step
    smallest, largest = limits(device.kind, template)
    width = device.width
    name = f"{cell}.{device.name}" if cell else device.name
    if not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise FoldError(f"{name}: width {width!r} is not a positive number of um")
    if not template.on_grid(width):
        raise FoldError(f"{name}: {width} um is off the {template.grid} um grid")
    steps = round(width / template.grid)
    count = max(1, math.ceil(width / largest - 1e-9))
    base, extra = divmod(steps, count)
    widths = [round((base + (1 if index < extra else 0)) * template.grid, 6)
              for index in range(count)]
    if widths[-1] < smallest - 1e-9 and count == 1:
        raise FoldError(f"{name}: {width} um is below the smallest {device.kind} finger "
                        f"of {smallest} um")
    if widths[-1] < smallest - 1e-9:
        raise FoldError(f"{name}: {width} um in {count} fingers gives {device.kind} fingers "
                        f"of {widths[-1]} um, below the smallest of {smallest} um")
    return [Finger(device, index, finger) for index, finger in enumerate(widths)]


def fold_all(devices, template=EP12, cell=None):
    return [finger for device in devices for finger in fold(device, template, cell)]
