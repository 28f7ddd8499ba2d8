# Gate order shared by the pull-up and pull-down rows
#
# A column holds at most one p finger and one n finger, of any gates. A row
# breaks where it starts a new chain of fingers after an earlier one: the
# finger's left net differs from the right net of the finger before it, or a
# column with no finger in that row lies between them. The break's place is
# the column where the new chain starts, and a place counts once whichever
# rows break there. The fingers of a folded device are parallel devices on the
# same nets, so they may stand apart in their row.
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
ROWS = ("P", "N")
START, GAP = "start", "gap"
# Orders found for each end choice of a part, and kept for the join to combine
PART_FOUND = 64
PART_ORDERS = 8
JOINED_ORDERS = 256           # joined orders ranked, after the whole search's own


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
        # Fingers alike in nets, gate and width are placed in name order; the
        # fingers of one device are parallel devices and may stand apart
        classes = {}
        for index, finger in enumerate(fingers):
            likeness = (finger.gate, frozenset(self.nets[index]), finger.width)
            classes.setdefault(likeness, []).append(index)
        self.earlier = {}
        for members in classes.values():
            for before, after in zip(members, members[1:]):
                self.earlier[after] = before
        self._bounds = {}

    def choices(self, placed):
        # Fingers that may fill this row of the next column, with each flip
        found = []
        for index in range(len(self.fingers)):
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
        # Rails that the first column must start each row on and the last
        # column end it on, where a part is ordered for one choice of its ends
        self.first = {}
        self.last = {}
        # The most breaks left with which each state is known to hold no
        # order, for each count of columns left
        self.dead = {}
        self._options = {}

    def fewest_columns(self, state):
        # Columns still needed: each takes at most one finger of a row
        p_left = len(self.rows["P"].fingers) - bin(state[0]).count("1")
        n_left = len(self.rows["N"].fingers) - bin(state[1]).count("1")
        return max(p_left, n_left)

    def bound(self, state):
        p_placed, n_placed, p_end, n_end = state
        return max(self.rows["P"].bound(p_placed, p_end), self.rows["N"].bound(n_placed, n_end))

    def moves(self, state, limit=None):
        # Every next column, least bound after it and shared columns first;
        # with a limit, none whose breaks and bound after it exceed the limit
        p_placed, n_placed, p_end, n_end = state
        p_options = self.options("P", p_placed, p_end)
        n_options = self.options("N", n_placed, n_end)
        if limit is not None:
            p_options = [option for option in p_options if option[4] <= limit]
            n_options = [option for option in n_options if option[4] <= limit]
        found = []
        for p_choice, new_p, p_broken, p_next, p_bound, p_gate, p_mate in p_options:
            p_index = None if p_choice is None else p_choice[0]
            for n_choice, new_n, n_broken, n_next, n_bound, n_gate, n_mate in n_options:
                if p_choice is None and n_choice is None:
                    continue
                n_index = None if n_choice is None else n_choice[0]
                # Both halves of a transmission gate share their column
                if (p_mate is not None and p_mate != n_index) or \
                        (n_mate is not None and n_mate != p_index):
                    continue
                cost = 1 if p_broken or n_broken else 0
                total = cost + max(p_bound, n_bound)
                if limit is not None and total > limit:
                    continue
                cut = p_choice is not None and n_choice is not None and p_gate != n_gate
                rank = (total, (p_choice is None) + (n_choice is None), cut,
                        p_choice or (-1, False), n_choice or (-1, False))
                found.append((rank, cost, (p_choice, n_choice), (p_next, n_next, new_p, new_n)))
        found.sort(key=lambda entry: entry[0])
        return [(cost, column, following) for _, cost, column, following in found]

    def options(self, row_name, placed, end):
        # Each finger that may fill this row of the next column, or none, with
        # the row's end, break, mask and bound after it
        key = (row_name, placed, end)
        if key not in self._options:
            self._options[key] = self._row_options(row_name, placed, end)
        return self._options[key]

    def _row_options(self, row_name, placed, end):
        row = self.rows[row_name]
        found = []
        for choice in row.choices(placed) + [None]:
            new_end, broken = advance(end, None if choice is None else row.ends(*choice))
            following = placed if choice is None else placed | 1 << choice[0]
            gate = None if choice is None else row.fingers[choice[0]].gate
            mate = None if choice is None else self.partner.get((row_name, choice[0]))
            found.append((choice, new_end, broken, following, row.bound(following, new_end),
                          gate, mate))
        return found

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
            if any(state[2 + ROWS.index(row)] != rail for row, rail in self.last.items()):
                return False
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
        for cost, column, following in self.moves(state, left):
            if not path and not self.starts_on(column):
                continue
            path.append(column)
            if self._walk(following, spent + cost, budget, path):
                any_order = True
            path.pop()
        if not any_order:
            self.dead[key] = max(self.dead.get(key, -1), left)
        return any_order

    def starts_on(self, column):
        # Whether a first column starts each constrained row on its rail
        for row, rail in self.first.items():
            choice = column[ROWS.index(row)]
            if choice is None or self.rows[row].ends(*choice)[0] != rail:
                return False
        return True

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
    groups = parts(fingers)
    if len(groups) > 1 and all({finger.kind for finger in group} == {"p", "n"}
                               for group in groups):
        joined = split_search(cell, groups, most_states, most_orders)
        if joined is not None:
            return held_to_whole(cell, fingers, *joined, most_states, most_orders)
    return whole_search(cell, fingers, most_states, most_orders)


def whole_search(cell, fingers, most_states, most_orders):
    # Every finger of the cell in one search
    engine = Search(cell, fingers, most_states, most_orders)
    start = (0, 0, START, START)
    lowest = engine.bound(start)
    dive_breaks, dive_path = engine.dive()
    paths, budget, proved = [dive_path], dive_breaks, False
    found, reached = least_budget(engine, lowest, dive_breaks)
    if found:
        paths, budget, proved = found, reached, True
    elif reached is not None:
        lowest = reached
    if proved or lowest == dive_breaks:
        lowest, proved = budget, True
    if proved:
        paths = fewest_columns(engine, budget, paths)
    candidates = rank(cell, [engine.columns(path) for path in paths])
    return Result(cell, tuple(candidates), candidates[0].breaks, lowest, proved,
                  engine.expanded)


# Split search
#
# Parts of a cell that share no diffusion net but the rails are ordered apart.
# Two parts can meet with no break only where both rows end on a rail in the
# one and start on that rail in the next, so each part is searched once for
# each choice of rail or none at its four ends. A join then places the parts
# one after another, counting a break at every meeting whose ends differ. Its
# best order is proved least where it meets the Euler bound of the whole cell,
# or where the whole search finds no order below it within the state count.

def parts(fingers):
    # Groups of fingers joined by diffusion nets other than the rails
    parent = {}

    def root(key):
        while parent.setdefault(key, key) != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for finger in fingers:
        own = root(("finger", finger.device.name, finger.index))
        for net in (finger.device.source, finger.device.drain):
            if net not in RAILS:
                parent[root(("net", net))] = own
    groups = {}
    for finger in fingers:
        groups.setdefault(root(("finger", finger.device.name, finger.index)), []).append(finger)
    return sorted(groups.values(), key=lambda group: sorted(f.label for f in group))


def end_choices(group):
    # None, or a rail that each row can start or end on
    choices = []
    for kind in ("p", "n"):
        nets = {net for finger in group if finger.kind == kind
                for net in (finger.device.source, finger.device.drain)}
        choices.append([None] + [rail for rail in RAILS if rail in nets])
    return choices


def part_table(cell, group, most_states, most_orders):
    # The least breaks and columns of a part for each choice of its ends, with
    # its best orders, and the states spent; None where the count ran out
    p_ends, n_ends = end_choices(group)
    table, expanded, ceiling = {}, 0, None
    for choice in [(sp, sn, ep, en) for sp in p_ends for sn in n_ends
                   for ep in p_ends for en in n_ends]:
        engine = Search(cell, group, max(0, most_states - expanded), most_orders)
        engine.first = {row: rail for row, rail in zip(ROWS, choice[:2]) if rail}
        engine.last = {row: rail for row, rail in zip(ROWS, choice[2:]) if rail}
        lowest = engine.bound((0, 0, START, START))
        if ceiling is None:
            ceiling = engine.dive()[0]
        paths, budget = least_budget(engine, lowest, ceiling)
        if paths:
            paths = fewest_columns(engine, budget, paths)
        expanded += engine.expanded
        if not any(choice) and not paths:
            return None, expanded
        if not any(choice):
            # Past two breaks over the free choice, an end choice saves nothing
            ceiling = budget + 2
        if paths:
            best = rank(cell, [engine.columns(path) for path in paths])[:PART_ORDERS]
            table[choice] = ((best[0].breaks, len(best[0].columns)),
                             [candidate.columns for candidate in best])
    return table, expanded


def meeting(end, start):
    # A break where two parts meet unless both rows join on a rail
    if end is None:
        return 0
    return 0 if all(one is not None and one == two for one, two in zip(end, start)) else 1


def join(tables, most_orders):
    # Every placing of the parts of least breaks, then fewest columns, up to the count
    full = (1 << len(tables)) - 1
    rest = {}

    def least(done, end):
        if done == full:
            return (0, 0)
        key = (done, end)
        if key not in rest:
            best = None
            for index, table in enumerate(tables):
                if done >> index & 1:
                    continue
                for choice, (cost, _) in table.items():
                    after = least(done | 1 << index, choice[2:])
                    total = (cost[0] + meeting(end, choice[:2]) + after[0], cost[1] + after[1])
                    best = total if best is None or total < best else best
            rest[key] = best
        return rest[key]

    found = []

    def place(done, end, prefix):
        if len(found) >= most_orders:
            return
        if done == full:
            found.append(prefix)
            return
        target = least(done, end)
        for index, table in enumerate(tables):
            if done >> index & 1:
                continue
            for choice, (cost, orders) in table.items():
                after = least(done | 1 << index, choice[2:])
                total = (cost[0] + meeting(end, choice[:2]) + after[0], cost[1] + after[1])
                if total != target:
                    continue
                for columns in orders:
                    place(done | 1 << index, choice[2:], prefix + columns)

    place(0, None, ())
    return found, len(rest)


def split_search(cell, groups, most_states, most_orders):
    # The parts apart, then joined: ranked orders and the states spent, or
    # None where a part found no order within the count
    tables, expanded = [], 0
    for group in groups:
        table, states = part_table(cell, group, most_states - expanded,
                                   min(most_orders, PART_FOUND))
        expanded += states
        if table is None:
            return None
        tables.append(table)
    orders, states = join(tables, min(most_orders, JOINED_ORDERS))
    return rank(cell, orders), expanded + states


def held_to_whole(cell, fingers, joined, expanded, most_states, most_orders):
    # Prove the joined count against the whole cell, or find fewer breaks, and
    # take the whole search's orders at the least breaks and columns first:
    # they may share a column between parts, which a join never does
    engine = Search(cell, fingers, max(0, most_states - expanded), most_orders)
    start = (0, 0, START, START)
    lowest, best, proved = engine.bound(start), joined[0].breaks, True
    paths, reached = least_budget(engine, lowest, best - 1)
    if paths:
        best = reached
    elif reached is not None:
        lowest, proved = reached, False
    if proved:
        lowest = best
        narrowest = min([len(path) for path in paths] or [
            len(candidate.columns) for candidate in joined if candidate.breaks == best])
        for columns in range(engine.fewest_columns(start), narrowest + 1):
            if engine.expanded >= engine.most_states:
                break
            engine.within(best, columns)
            if engine.found:
                paths = engine.found
                break
    whole = rank(cell, [engine.columns(path) for path in paths])
    taken = {sticks_key(candidate.sticks, candidate.columns) for candidate in whole}
    candidates = whole + [candidate for candidate in joined
                          if sticks_key(candidate.sticks, candidate.columns) not in taken]
    return Result(cell, tuple(candidates), candidates[0].breaks, lowest, proved,
                  expanded + engine.expanded)


def least_budget(engine, low, high):
    # The first break budget from low to high that holds an order, as (orders,
    # budget); ([], budget) where the state count stopped the search within
    # that budget, and ([], None) where every budget was searched out empty
    for trial in range(low, high + 1):
        complete = engine.within(trial)
        if engine.found:
            return engine.found, trial
        if not complete:
            return [], trial
    return [], None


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
