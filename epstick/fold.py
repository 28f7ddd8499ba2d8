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


def fold(device, template=EP12):
    # The fewest equal fingers that fit, each on the grid and no narrower than the smallest
    smallest, largest = limits(device.kind, template)
    count = max(1, math.ceil(device.width / largest - 1e-9))
    width = round(device.width / count, 6)
    if not template.on_grid(width):
        raise FoldError(f"{device.name}: {device.width} um in {count} fingers gives "
                        f"{width} um, which is off the {template.grid} um grid")
    if width < smallest - 1e-9:
        raise FoldError(f"{device.name}: a {device.kind} finger of {width} um is below "
                        f"the smallest of {smallest} um")
    return [Finger(device, index, width) for index in range(count)]


def fold_all(devices, template=EP12):
    return [finger for device in devices for finger in fold(device, template)]
