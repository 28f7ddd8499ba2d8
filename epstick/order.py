# Gate order shared by the pull-up and pull-down rows
#
# A column holds at most one p finger and one n finger, of any gates. A row
# breaks where it starts a new chain of fingers after an earlier one: the
# finger's left net differs from the right net of the finger before it, or a
# column with no finger in that row lies between them. The break's place is
# the column where the new chain starts, and a place counts once whichever
# rows break there. Fingers of one device stay in neighbouring columns of
# their row, in finger order.

import itertools
from dataclasses import dataclass

from epstick.sticks import Sticks, ends, sticks_of

MOST_COLUMNS = 8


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


@dataclass(frozen=True)
class Candidate:
    breaks: int
    columns: tuple
    sticks: Sticks


def pairings(p_fingers, n_fingers):
    # Every way to share columns between p and n fingers
    for count in range(min(len(p_fingers), len(n_fingers)), -1, -1):
        for chosen_p in itertools.combinations(range(len(p_fingers)), count):
            for chosen_n in itertools.permutations(range(len(n_fingers)), count):
                pairs = [(p_fingers[i], n_fingers[j]) for i, j in zip(chosen_p, chosen_n)]
                pairs += [(p_fingers[i], None) for i in range(len(p_fingers)) if i not in chosen_p]
                pairs += [(None, n_fingers[j]) for j in range(len(n_fingers)) if j not in chosen_n]
                yield pairs


def fingers_adjacent(sequence):
    # Each device's fingers in neighbouring columns, in finger order
    for row in (0, 1):
        seen = {}
        for index, pair in enumerate(sequence):
            finger = pair[row]
            if finger is None:
                continue
            name = finger.device.name
            if name in seen:
                last_index, last_finger = seen[name]
                if last_index != index - 1 or last_finger.index != finger.index - 1:
                    return False
            elif finger.index != 0:
                return False
            seen[name] = (index, finger)
    return True


def best_flips(sequence):
    # Fewest break places over every flip, by dynamic programming on the row ends
    states = {("start", "start"): (0, ())}
    for pair in sequence:
        following = {}
        for (p_end, n_end), (cost, flips) in states.items():
            choices = [(False, True) if finger else (False,) for finger in pair]
            for p_flip, n_flip in itertools.product(*choices):
                new_p, broken_p = advance(p_end, pair[0], p_flip)
                new_n, broken_n = advance(n_end, pair[1], n_flip)
                total = cost + (1 if broken_p or broken_n else 0)
                key = (new_p, new_n)
                if key not in following or total < following[key][0]:
                    following[key] = (total, flips + ((p_flip, n_flip),))
        states = following
    return min(states.values(), key=lambda entry: entry[0])


def advance(end, finger, flip):
    # Row end after one more column: the open net, 'gap' after a finger, or 'start'
    if finger is None:
        return ("start" if end == "start" else "gap"), False
    left, right = ends(finger, flip)
    if end == "start":
        return right, False
    return right, end != left


def search(cell, fingers):
    # Every pairing and order of columns, each with its best flips, fewest breaks first
    p_fingers = [finger for finger in fingers if finger.kind == "p"]
    n_fingers = [finger for finger in fingers if finger.kind == "n"]
    if max(len(p_fingers), len(n_fingers)) > MOST_COLUMNS:
        raise OrderError(f"{cell}: more than {MOST_COLUMNS} fingers in a row; "
                         f"the exact search stops at {MOST_COLUMNS} gate columns")
    found = {}
    for pairs in pairings(p_fingers, n_fingers):
        if len(pairs) > MOST_COLUMNS:
            continue
        for sequence in itertools.permutations(pairs):
            if not fingers_adjacent(sequence):
                continue
            breaks, flips = best_flips(sequence)
            columns = tuple(Column(pair[0], pair[1], flip[0], flip[1])
                            for pair, flip in zip(sequence, flips))
            diagram = sticks_of(cell, columns)
            key = sticks_key(diagram)
            cuts = sum(1 for pair in sequence if pair[0] and pair[1]
                       and pair[0].gate != pair[1].gate)
            rank = (breaks, len(columns), cuts)
            if key not in found or rank < found[key][0]:
                found[key] = (rank, columns, diagram)
    if not found:
        raise OrderError(f"{cell}: no order keeps each device's fingers together")
    return [Candidate(rank[0], columns, diagram) for rank, columns, diagram in ranked(found.values())]


def ranked(entries):
    # Fewest breaks, then fewest columns, then fewest cut columns; ties by the sticks
    return sorted(entries, key=lambda entry: (entry[0], sticks_key(entry[2])))


def sticks_key(diagram):
    return (tuple(tuple(str(gate) for gate in diagram.gates[row]) for row in "PN"),
            tuple(tuple(str(slot) for slot in diagram.slots[row]) for row in "PN"))
