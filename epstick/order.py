# Gate order shared by the pull-up and pull-down rows
#
# A column holds at most one p finger and one n finger, of any gates. A row
# breaks where it starts a new chain of fingers after an earlier one: the
# finger's left net differs from the right net of the finger before it, or a
# column with no finger in that row lies between them. The break's place is
# the column where the new chain starts, and a place counts once whichever
# rows break there. Fingers of one device stay in neighbouring columns of
# their row, in finger order.
#
# The search places columns from left to right. A state is the set of placed
# fingers and the open net at the end of each row; its lower bound is the
# Euler bound of the fingers still to place. Break budgets are tried from the
# bound upwards, so the first budget that holds an order is the least count.
# Within that count, column budgets are tried from the larger row's finger
# count upwards, and every order of the first budget that holds one, found
# within the state count, is ranked. Columns whose p and n fingers share a
# gate are tried before cut columns. A p and an n device on the same two
# diffusion nets are a transmission gate: their fingers share columns, one
# pair a column, so that both of its slots join the rows.

from dataclasses import dataclass

from epstick.sticks import Sticks, ends, sticks_of

MOST_STATES = 200_000         # expanded states over every budget of one search
MOST_ORDERS = 2_000           # orders of the least budget kept for ranking
EXTRA_BREAKS = 2              # breaks past the least that a cell may take to route
RAILS = ("VDD", "VSS")
START, GAP = "start", "gap"


class OrderError(Exception):
    pass


class _StateLimit(Exception):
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
    density: int = 0


@dataclass(frozen=True)
class Result:
    cell: str
    candidates: tuple         # ranked, best first
    breaks: int               # breaks of the best order
    bound: int                # every budget below this was searched out
    proved: bool              # the best order's breaks are the least
    expanded: int             # states expanded

    def __iter__(self):
        return iter(self.candidates)

    def __getitem__(self, index):
        return self.candidates[index]


class Row:
    # The fingers of one row, with the nets at their ends
    def __init__(self, fingers):
        self.fingers = fingers
        self.full = (1 << len(fingers)) - 1
        self.nets = [(finger.device.source, finger.device.drain) for finger in fingers]
        self.next_of = {}
        starts, classes = [], {}
        for index, finger in enumerate(fingers):
            if finger.index > 0:
                self.next_of[index - 1] = index
            else:
                # Devices alike in nets, gate and finger widths are placed in name order
                siblings = [f.width for f in fingers if f.device is finger.device]
                likeness = (finger.gate, frozenset(self.nets[index]), tuple(siblings))
                classes.setdefault(likeness, []).append(index)
                starts.append(index)
        self.earlier = {}
        for members in classes.values():
            for before, after in zip(members, members[1:]):
                self.earlier[after] = before
        self.starts = starts
        self._bounds = {}

    def open_finger(self, placed):
        # The next finger of a device whose fingers are placed only in part
        for index, following in self.next_of.items():
            if placed >> index & 1 and not placed >> following & 1:
                return following
        return None

    def choices(self, placed):
        # Fingers that may fill this row of the next column, with each flip
        following = self.open_finger(placed)
        if following is not None:
            return [(following, False), (following, True)]
        found = []
        for index in self.starts:
            if placed >> index & 1:
                continue
            before = self.earlier.get(index)
            if before is not None and not placed >> before & 1:
                continue
            found += [(index, False), (index, True)]
        return found

    def ends(self, index, flip):
        source, drain = self.nets[index]
        return (drain, source) if flip else (source, drain)

    def bound(self, placed, end):
        # Fewest breaks left in this row: the trails that cover the rest, less
        # one when the first trail may go on from the open net at the row's end
        key = (placed, end)
        if key not in self._bounds:
            self._bounds[key] = self._trail_bound(placed, end)
        return self._bounds[key]

    def _trail_bound(self, placed, end):
        rest = [self.nets[index] for index in range(len(self.fingers)) if not placed >> index & 1]
        if not rest:
            return 0
        edges = list(rest)
        if end not in (START, GAP):
            edges.append((("open",), end))
        parent = {}

        def root(node):
            while parent.setdefault(node, node) != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        degree = {}
        for left, right in edges:
            parent[root(left)] = root(right)
            degree[left] = degree.get(left, 0) + 1
            degree[right] = degree.get(right, 0) + 1
        odd, parts = {}, set()
        for node, count in degree.items():
            part = root(node)
            parts.add(part)
            odd[part] = odd.get(part, 0) + count % 2
        trails = sum(max(1, odd.get(part, 0) // 2) for part in parts)
        return trails if end == GAP else trails - 1


def advance(end, finger_ends):
    # Row end after one more column, and whether the row breaks there
    if finger_ends is None:
        return (START if end == START else GAP), False
    left, right = finger_ends
    if end == START:
        return right, False
    return right, end == GAP or end != left


class Search:
    def __init__(self, cell, fingers, most_states, most_orders):
        self.cell = cell
        ordered = sorted(fingers, key=lambda finger: (finger.device.name, finger.index))
        self.rows = {"P": Row([f for f in ordered if f.kind == "p"]),
                     "N": Row([f for f in ordered if f.kind == "n"])}
        self.partner = transmission_gates(self.rows["P"].fingers, self.rows["N"].fingers)
        self.most_states = most_states
        self.most_orders = most_orders
        self.expanded = 0
        self.found = []
        self.most_columns = None
        # The most breaks left with which each state is known to hold no
        # order, for each count of columns left
        self.dead = {}

    def fewest_columns(self, state):
        # Columns still needed: each takes at most one finger of a row
        p_left = len(self.rows["P"].fingers) - bin(state[0]).count("1")
        n_left = len(self.rows["N"].fingers) - bin(state[1]).count("1")
        return max(p_left, n_left)

    def bound(self, state):
        p_placed, n_placed, p_end, n_end = state
        return max(self.rows["P"].bound(p_placed, p_end), self.rows["N"].bound(n_placed, n_end))

    def moves(self, state):
        # Every next column, least bound after it and shared columns first
        p_placed, n_placed, p_end, n_end = state
        p_row, n_row = self.rows["P"], self.rows["N"]
        p_choices = p_row.choices(p_placed)
        n_choices = n_row.choices(n_placed)
        if p_row.open_finger(p_placed) is None:
            p_choices = p_choices + [None]
        if n_row.open_finger(n_placed) is None:
            n_choices = n_choices + [None]
        found = []
        for p_choice in p_choices:
            p_ends = None if p_choice is None else p_row.ends(*p_choice)
            new_p, p_broken = advance(p_end, p_ends)
            for n_choice in n_choices:
                if p_choice is None and n_choice is None:
                    continue
                if self.partner.get(("P", p_choice and p_choice[0]), n_choice and n_choice[0]) \
                        != (n_choice and n_choice[0]) or \
                        self.partner.get(("N", n_choice and n_choice[0]),
                                         p_choice and p_choice[0]) != (p_choice and p_choice[0]):
                    continue
                n_ends = None if n_choice is None else n_row.ends(*n_choice)
                new_n, n_broken = advance(n_end, n_ends)
                p_next = p_placed if p_choice is None else p_placed | 1 << p_choice[0]
                n_next = n_placed if n_choice is None else n_placed | 1 << n_choice[0]
                cost = 1 if p_broken or n_broken else 0
                following = (p_next, n_next, new_p, new_n)
                cut = (p_choice is not None and n_choice is not None
                       and p_row.fingers[p_choice[0]].gate != n_row.fingers[n_choice[0]].gate)
                rank = (cost + self.bound(following), (p_choice is None) + (n_choice is None),
                        cut, p_choice or (-1, False), n_choice or (-1, False))
                found.append((rank, cost, (p_choice, n_choice), following))
        found.sort(key=lambda entry: entry[0])
        return [(cost, column, following) for _, cost, column, following in found]

    def finished(self, state):
        return state[0] == self.rows["P"].full and state[1] == self.rows["N"].full

    def dive(self):
        # One order by always taking the first move: a budget to start from
        state, path, breaks = (0, 0, START, START), [], 0
        while not self.finished(state):
            cost, column, state = self.moves(state)[0]
            path.append(column)
            breaks += cost
        return breaks, tuple(path)

    def within(self, budget, most_columns=None):
        # Every order of at most budget breaks and most_columns columns, up to
        # the count of orders
        self.found = []
        self.most_columns = most_columns
        try:
            self._walk((0, 0, START, START), 0, budget, [])
        except _StateLimit:
            return False
        return True

    def _walk(self, state, spent, budget, path):
        if spent + self.bound(state) > budget:
            return False
        columns_left = None
        if self.most_columns is not None:
            columns_left = self.most_columns - len(path)
            if self.fewest_columns(state) > columns_left:
                return False
        if self.finished(state):
            self.found.append(tuple(path))
            return True
        left = budget - spent
        key = (state, columns_left)
        if self.dead.get(key, -1) >= left:
            return False
        if len(self.found) >= self.most_orders:
            raise _StateLimit
        self.expanded += 1
        if self.expanded > self.most_states:
            raise _StateLimit
        any_order = False
        for cost, column, following in self.moves(state):
            path.append(column)
            if self._walk(following, spent + cost, budget, path):
                any_order = True
            path.pop()
        if not any_order:
            self.dead[key] = max(self.dead.get(key, -1), left)
        return any_order

    def columns(self, path):
        p_row, n_row = self.rows["P"], self.rows["N"]
        built = []
        for p_choice, n_choice in path:
            p = None if p_choice is None else p_row.fingers[p_choice[0]]
            n = None if n_choice is None else n_row.fingers[n_choice[0]]
            built.append(Column(p, n, bool(p_choice and p_choice[1]),
                                bool(n_choice and n_choice[1])))
        return tuple(built)


def transmission_gates(p_fingers, n_fingers):
    # Finger pairs of p and n devices on the same two diffusion nets, each
    # device of one such pair alone and of one finger count
    def nets(finger):
        return frozenset((finger.device.source, finger.device.drain))

    def devices(fingers):
        found = {}
        for finger in fingers:
            found.setdefault(finger.device, []).append(finger)
        return found

    p_devices, n_devices = devices(p_fingers), devices(n_fingers)
    partner = {}
    for p_device, p_own in p_devices.items():
        matches = [n_device for n_device, n_own in n_devices.items()
                   if nets(n_own[0]) == nets(p_own[0]) and len(n_own) == len(p_own)]
        rivals = [other for other in p_devices
                  if other is not p_device and nets(p_devices[other][0]) == nets(p_own[0])]
        if len(matches) != 1 or rivals:
            continue
        for p_finger, n_finger in zip(p_own, n_devices[matches[0]]):
            p_index, n_index = p_fingers.index(p_finger), n_fingers.index(n_finger)
            partner[("P", p_index)] = n_index
            partner[("N", n_index)] = p_index
    return partner


def search(cell, fingers, most_states=MOST_STATES, most_orders=MOST_ORDERS):
    # The orders of fewest breaks, ranked, and whether that count is proved least
    if not fingers:
        raise OrderError(f"{cell}: no fingers to order")
    strange = sorted(finger.label for finger in fingers if finger.kind not in ("p", "n"))
    if strange:
        raise OrderError(f"{cell}: {', '.join(strange)} neither p nor n")
    engine = Search(cell, fingers, most_states, most_orders)
    start = (0, 0, START, START)
    lowest = engine.bound(start)
    dive_breaks, dive_path = engine.dive()
    paths, budget, proved = [dive_path], dive_breaks, False
    for trial in range(lowest, dive_breaks + 1):
        complete = engine.within(trial)
        if engine.found:
            paths, budget, proved = engine.found, trial, True
            break
        if not complete:
            lowest = trial
            break
    if proved or lowest == dive_breaks:
        lowest, proved = budget, True
    if proved:
        paths = fewest_columns(engine, budget, paths)
    candidates = rank(cell, [engine.columns(path) for path in paths])
    return Result(cell, tuple(candidates), candidates[0].breaks, lowest, proved,
                  engine.expanded)


def fewest_columns(engine, budget, paths):
    # Orders of the least breaks on the fewest columns found within the count
    widest = min(len(path) for path in paths)
    for columns in range(engine.fewest_columns((0, 0, START, START)), widest):
        if engine.expanded >= engine.most_states:
            break
        engine.within(budget, columns)
        if engine.found:
            return engine.found
    return [path for path in paths if len(path) == widest] + \
        [path for path in paths if len(path) != widest]


def fallbacks(cell, fingers, result, extra=EXTRA_BREAKS, most_states=MOST_STATES,
              most_orders=MOST_ORDERS):
    # Orders with one to extra breaks more than the best, for cells where no best order routes
    engine = Search(cell, fingers, most_states, most_orders)
    for budget in range(result.breaks + 1, result.breaks + extra + 1):
        engine.expanded = 0
        engine.within(budget)
        for candidate in rank(cell, [engine.columns(path) for path in engine.found]):
            if candidate.breaks == budget:
                yield candidate


def rank(cell, orders):
    # Fewest breaks, then fewest columns, fewest cut columns and lowest
    # channel density; ties by the sticks, so the input order never decides
    unique = {}
    for columns in orders:
        diagram = sticks_of(cell, columns)
        key = sticks_key(diagram, columns)
        if key not in unique:
            unique[key] = (columns, diagram)
    entries = []
    for key, (columns, diagram) in unique.items():
        breaks = len(diagram.breaks())
        density = channel_density(diagram)
        cuts = sum(1 for column in columns if column.p and column.n
                   and column.p.gate != column.n.gate)
        entries.append(((breaks, len(columns), cuts, density, key),
                        Candidate(breaks, columns, diagram, density)))
    entries.sort(key=lambda entry: entry[0])
    return [candidate for _, candidate in entries]


def channel_density(diagram):
    # Most nets that cross one column boundary in the gate channel. A net's
    # terminals are its gates and its contacted diffusion; slot s sits at 2s
    # and gate column c at 2c + 1.
    uses = {}
    for row in ("P", "N"):
        for slot in diagram.slots[row]:
            for net in {net for net in (slot or ()) if net is not None}:
                uses[net] = uses.get(net, 0) + 1
        for gate in diagram.gates[row]:
            if gate is not None:
                uses[gate] = uses.get(gate, 0) + 1
    places = {}
    for row in ("P", "N"):
        for index, slot in enumerate(diagram.slots[row]):
            for net in {net for net in (slot or ()) if net is not None}:
                if net not in RAILS and uses[net] >= 2:
                    places.setdefault(net, set()).add(2 * index)
        for index, gate in enumerate(diagram.gates[row]):
            if gate is not None:
                places.setdefault(gate, set()).add(2 * index + 1)
    spans = [(min(found), max(found)) for found in places.values() if len(found) > 1]
    return max((sum(1 for low, high in spans if low <= 2 * boundary <= high)
                for boundary in range(diagram.columns + 1)), default=0)


def sticks_key(diagram, columns=()):
    widths = tuple((column.p.width if column.p else None, column.n.width if column.n else None)
                   for column in columns)
    return (tuple(tuple(str(gate) for gate in diagram.gates[row]) for row in "PN"),
            tuple(tuple(str(slot) for slot in diagram.slots[row]) for row in "PN"),
            widths)
