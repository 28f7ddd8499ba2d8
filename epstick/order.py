# Gate order shared by the pull-up and pull-down rows

import itertools
from dataclasses import dataclass

from epstick.sticks import Sticks


class OrderError(Exception):
    pass


@dataclass(frozen=True)
class Column:
    p: object = None          # Finger or None
    n: object = None
    p_flip: bool = False      # True puts the drain on the left
    n_flip: bool = False

    def finger(self, row):
        return self.p if row == "P" else self.n

    def flip(self, row):
        return self.p_flip if row == "P" else self.n_flip


def ends(finger, flip):
    # Left and right diffusion nets of a finger
    if finger is None:
        return None, None
    device = finger.device
    return (device.drain, device.source) if flip else (device.source, device.drain)


def pair_columns(fingers):
    # Pull-up and pull-down fingers of one gate share a column
    p_fingers = [finger for finger in fingers if finger.kind == "p"]
    n_fingers = [finger for finger in fingers if finger.kind == "n"]
    columns = []
    for finger in p_fingers:
        partner = next((other for other in n_fingers if other.gate == finger.gate), None)
        if partner is not None:
            n_fingers.remove(partner)
        columns.append((finger, partner))
    columns += [(None, finger) for finger in n_fingers]
    return columns


def sticks_of(cell, columns):
    gates, slots = {}, {}
    for row in ("P", "N"):
        fingers = [(column.finger(row), column.flip(row)) for column in columns]
        gates[row] = [finger.gate if finger else None for finger, _ in fingers]
        row_slots = []
        for index in range(len(fingers) + 1):
            left = ends(*fingers[index - 1])[1] if index > 0 else None
            right = ends(*fingers[index])[0] if index < len(fingers) else None
            row_slots.append(None if left is None and right is None else (left, right))
        slots[row] = row_slots
    return Sticks(cell, gates, slots)


def candidates(cell, fingers, most=5):
    # Every order and flip of the columns, fewest breaks first
    pairs = pair_columns(fingers)
    if len(pairs) > most:
        raise OrderError(f"{cell}: {len(pairs)} gate columns; this search stops at {most}")
    found = []
    for order in itertools.permutations(range(len(pairs))):
        for flips in itertools.product((False, True), repeat=2 * len(pairs)):
            columns = [Column(pairs[index][0], pairs[index][1], flips[2 * slot], flips[2 * slot + 1])
                       for slot, index in enumerate(order)]
            sticks = sticks_of(cell, columns)
            found.append((len(sticks.breaks()), len(found), columns, sticks))
    found.sort(key=lambda entry: entry[:2])
    seen, result = set(), []
    for breaks, _, columns, sticks in found:
        key = (tuple(tuple(sticks.gates[row]) for row in "PN"),
               tuple(tuple(sticks.slots[row]) for row in "PN"))
        if key not in seen:
            seen.add(key)
            result.append((breaks, columns, sticks))
    return result
