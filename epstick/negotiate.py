# Negotiated routing of every net of a cell at once
#
# Each round routes every net again on li1 and met1, as Router.search does,
# but a wire may overlap or come too close to another net's wire at a price
# that grows with the round; places that were shared in earlier rounds also
# grow dearer for good. Rounds end when no two nets conflict, and the wires
# are then laid and checked as the greedy router lays them.

import bisect
import copy
import heapq
import math

from epstick.route import ACROSS, BEND, BIN, EPS, PIN_PAD, VIA, RouteError, rect

ROUNDS = 40                   # rounds before the cell is given up
# Rounds with no new least count of shared places before the cell is given
# up. A round that ends with one pair of shared places or none is still going:
# a profile of 50 negotiations (eight orders each of ep12_dfbbp_1,
# ep12_sdfbbp_1 and ep12_tgmux2_1) held 21 that routed, one after 12 rounds
# with nothing shared but a failing fill and one after 16 rounds at one pair.
# Apart from those, none went more than 3 rounds without a new least.
STALL_ROUNDS = 6
NEAR_DONE = 2
FIRST_PRESSURE = 0.5          # price of a conflict in the first round, per net met
PRESSURE_GROWTH = 1.6
HISTORY_STEP = 1.0            # added for good to a place shared at the end of a round
# met1 over a port's li1, which the block's router must reach through a via
# there. ep12_dfbbp_1 converges with every pin clear at 2.0; at 0.25 and 0.5
# pins stay under met1, and at 1.0 and 3.0 it does not converge in 40 rounds.
PIN_PRICE = 2.0


class Negotiation:
    def __init__(self, router, terminals, order, ports=()):
        self.router = router
        self.terminals = terminals
        self.order = order
        self.xs, self.ys = router.grid()
        self.upper = "met1" in router.layers
        self.fixed = {}
        self._shapes = {}
        self.history = {}
        if self.upper:
            self.keep_pins_open(ports)
        self.pressure = FIRST_PRESSURE
        self.used = {}                  # net -> {resource: shapes}
        self.paths = {}                 # net -> [points]
        self.bins = {}                  # (layer, column, row) -> [(shape, net, resource)]
        self.counts = {}

    def keep_pins_open(self, ports):
        # Make met1 dearer where it would cover a port's li1
        reach = PIN_PAD / 2 + self.router.template.met1_space
        shapes = [shape for port in ports for shape in self.terminals.get(port, ())
                  if shape.layer == "li1"]
        for j, y in enumerate(self.ys):
            if y not in self.router.met1_rows:
                continue
            for i, x in enumerate(self.xs):
                square = self.router.square(x, y, "", "met1")
                if any(square.distance(shape) < reach for shape in shapes):
                    self.history[("node", i, j, "met1")] = PIN_PRICE

    # Resources: a node, an edge between two nodes, or a via

    def shapes(self, resource):
        if resource not in self._shapes:
            self._shapes[resource] = self._resource_shapes(resource)
        return self._shapes[resource]

    def _resource_shapes(self, resource):
        kind = resource[0]
        router, xs, ys = self.router, self.xs, self.ys
        if kind == "node":
            _, i, j, layer = resource
            return [router.square(xs[i], ys[j], "", layer)]
        if kind == "edge":
            _, i0, j0, i1, j1, layer = resource
            half = router.half if layer == "li1" else router.template.met1_width / 2
            return [rect(xs[i0] - half, ys[j0] - half, xs[i1] + half, ys[j1] + half, "", layer)]
        _, i, j = resource
        return router.via(xs[i], ys[j], "")

    def blocked(self, resource, net):
        # Outside the cell, or too close to a fixed shape of another net
        if resource not in self.fixed:
            nets = set()
            for shape in self.shapes(resource):
                if not self.router.inside(shape):
                    nets.add(None)
                    continue
                space = self.router.space(shape.layer)
                for other in self.router.near(shape, space):
                    if shape.closer(other, space - EPS):
                        nets.add(other.net)
            self.fixed[resource] = nets
        nets = self.fixed[resource]
        return bool(nets - {net}) or None in nets

    # Occupancy by the other nets

    def bins_of(self, shape, reach=0.0):
        # Squares of BIN on a side that the shape, grown by reach, meets
        left, right = math.floor((shape.x0 - reach) / BIN), math.floor((shape.x1 + reach) / BIN)
        low, high = math.floor((shape.y0 - reach) / BIN), math.floor((shape.y1 + reach) / BIN)
        return [(shape.layer, column, row) for column in range(left, right + 1)
                for row in range(low, high + 1)]

    def occupy(self, net, resource):
        shapes = self.shapes(resource)
        self.used.setdefault(net, {})[resource] = shapes
        for shape in shapes:
            for key in self.bins_of(shape):
                self.bins.setdefault(key, []).append((shape, net, resource))

    def release(self, net):
        for resource, shapes in self.used.pop(net, {}).items():
            for shape in shapes:
                for key in self.bins_of(shape):
                    self.bins[key] = [entry for entry in self.bins[key]
                                      if not (entry[1] == net and entry[2] == resource)]
        self.paths.pop(net, None)

    def others(self, resource, net):
        # Other nets whose wires conflict with the resource; the others stay
        # still while one net is routed, so each count is kept for that net
        if resource in self.counts:
            return self.counts[resource]
        found = set()
        for shape in self.shapes(resource):
            space = self.router.space(shape.layer)
            for key in self.bins_of(shape, space):
                for other, owner, _ in self.bins.get(key, ()):
                    if owner != net and owner not in found and \
                            shape.closer(other, space - EPS):
                        found.add(owner)
        self.counts[resource] = len(found)
        return len(found)

    def price(self, resource, net, length):
        return (length + self.history.get(resource, 0.0)) * \
            (1 + self.pressure * self.others(resource, net))

    # One net

    def covered(self, shapes, layer):
        xs, ys = self.xs, self.ys
        half = self.router.half if layer == "li1" else self.router.template.met1_width / 2
        found = set()
        for shape in shapes:
            if shape.layer != layer:
                continue
            low = bisect.bisect_left(xs, shape.x0 + half - EPS)
            high = bisect.bisect_right(xs, shape.x1 - half + EPS)
            bottom = bisect.bisect_left(ys, shape.y0 + half - EPS)
            top = bisect.bisect_right(ys, shape.y1 - half + EPS)
            found.update((i, j, layer) for i in range(low, high) for j in range(bottom, top))
        return found

    def search(self, net, sources, targets, own_vias):
        xs, ys = self.xs, self.ys
        layers = ("li1", "met1") if self.upper else ("li1",)
        starts = sorted(set().union(*(self.covered(sources, layer) for layer in layers)))
        goals = self.covered(targets, "li1")
        if not starts or not goals:
            return None
        met1_rows = self.router.met1_rows
        queue = [(0.0, node, None) for node in starts]
        heapq.heapify(queue)
        best, came = {(node, None): 0.0 for node in starts}, {}
        while queue:
            cost, node, heading = heapq.heappop(queue)
            if cost > best.get((node, heading), math.inf) + EPS:
                continue
            if node in goals:
                path, state = [node], (node, heading)
                while state in came:
                    state = came[state]
                    path.append(state[0])
                return [(xs[i], ys[j], layer) for i, j, layer in reversed(path)]
            i, j, layer = node
            steps = ((1, 0), (-1, 0), (0, 1), (0, -1)) if layer == "li1" else ((1, 0), (-1, 0))
            moves = []
            for step in steps:
                i1, j1 = i + step[0], j + step[1]
                if not (0 <= i1 < len(xs) and 0 <= j1 < len(ys)):
                    continue
                if layer == "met1" and ys[j1] not in met1_rows:
                    continue
                target = ("node", i1, j1, layer)
                low, high = sorted([(i, j), (i1, j1)])
                edge = ("edge", low[0], low[1], high[0], high[1], layer)
                if self.blocked(target, net) or self.blocked(edge, net):
                    continue
                length = abs(xs[i1] - xs[i]) + abs(ys[j1] - ys[j])
                if self.upper and self.router.directed and layer == "li1" and step[1] == 0:
                    length *= ACROSS
                bend = BEND if heading is not None and heading != step else 0.0
                moves.append(((i1, j1, layer), step,
                               self.price(edge, net, length + bend) +
                               self.price(target, net, 0.0)))
            if self.upper:
                other = "met1" if layer == "li1" else "li1"
                via = ("via", i, j)
                target = ("node", i, j, other)
                if (other == "li1" or ys[j] in met1_rows) and not self.blocked(target, net) \
                        and not self.blocked(via, net) and not self.near_own(via, own_vias):
                    moves.append(((i, j, other), (0, 0),
                                  self.price(via, net, VIA) + self.price(target, net, 0.0)))
            for other, step, price in moves:
                total = cost + price
                if total < best.get((other, step), math.inf) - EPS:
                    best[(other, step)] = total
                    came[(other, step)] = (node, heading)
                    heapq.heappush(queue, (total, other, step))
        return None

    def near_own(self, via, own_vias):
        # ct.2 between two mcons of one net
        if via in own_vias:
            return False
        cut = self.shapes(via)[0]
        space = self.router.space("mcon")
        return any(cut.closer(self.shapes(other)[0], space - EPS) for other in own_vias)

    def resources(self, points):
        found = []
        for before, after in zip(points, points[1:]):
            i0, j0 = self.xs.index(before[0]), self.ys.index(before[1])
            i1, j1 = self.xs.index(after[0]), self.ys.index(after[1])
            if before[2] != after[2]:
                found.append(("via", i0, j0))
            else:
                low, high = sorted([(i0, j0), (i1, j1)])
                found.append(("edge", low[0], low[1], high[0], high[1], before[2]))
            found.append(("node", i1, j1, after[2]))
        i, j = self.xs.index(points[0][0]), self.ys.index(points[0][1])
        found.append(("node", i, j, points[0][2]))
        return found

    def route_net(self, net):
        self.counts = {}
        terminals = self.terminals[net]
        tree, waiting = [terminals[0]], list(terminals[1:])
        own_vias, paths = set(), []
        while True:
            joined = True
            while joined:
                joined = False
                for terminal in list(waiting):
                    if any(terminal.layer == shape.layer and terminal.touches(shape)
                           for shape in tree):
                        tree.append(terminal)
                        waiting.remove(terminal)
                        joined = True
            if not waiting:
                break
            points = self.search(net, tree, waiting, own_vias)
            if points is None:
                raise RouteError(f"{self.router.cell}: net {net} cannot be routed on "
                                 f"{' or '.join(self.router.layers)}")
            paths.append(points)
            for resource in self.resources(points):
                self.occupy(net, resource)
                if resource[0] == "via":
                    own_vias.add(resource)
            tree += self.router.shapes_of(net, points)
        self.paths[net] = paths

    # Rounds

    def conflicts(self):
        # Resources that lie too close to another net's
        found = set()
        for net, resources in self.used.items():
            for resource, shapes in resources.items():
                for shape in shapes:
                    space = self.router.space(shape.layer)
                    for key in self.bins_of(shape, space):
                        for other, owner, other_resource in self.bins.get(key, ()):
                            if owner != net and shape.closer(other, space - EPS):
                                found.add(resource)
                                found.add(other_resource)
        return found

    def run(self, rounds=ROUNDS, stall=STALL_ROUNDS):
        # Rounds until no place is shared and every net lays clean, or until
        # the count of shared places has not reached a new least for a while
        nets = [net for net in self.order if len(self.terminals[net]) > 1]
        self.counts_by_round = []
        for number in range(1, rounds + 1):
            for net in nets:
                self.release(net)
                self.route_net(net)
            shared = self.conflicts()
            self.counts_by_round.append(len(shared))
            if not shared:
                laid, failing = self.lay()
                if laid is not None:
                    return laid
                # A fill that is not clean makes the whole net dearer
                shared = set(self.used[failing])
            if stalled(self.counts_by_round, stall):
                owners = sorted({net for net, used in self.used.items() if set(used) & shared})
                raise RouteError(f"{self.router.cell}: nets {', '.join(owners)} still share "
                                 f"{len(shared)} places after {number} rounds of negotiated "
                                 f"routing, and no round of the last {stall} had fewer than "
                                 f"{min(self.counts_by_round[:-stall])}")
            for resource in shared:
                self.history[resource] = self.history.get(resource, 0.0) + HISTORY_STEP
            self.pressure *= PRESSURE_GROWTH
        raise RouteError(f"{self.router.cell}: nets still conflict after {rounds} rounds of "
                         f"negotiated routing")

    def lay(self):
        # The wires with their fills on a copy of the router, or the net whose fill fails
        router = copy.deepcopy(self.router)
        for net in self.order:
            for points in self.paths.get(net, ()):
                if router.lay(net, points) is None:
                    return None, net
        return router, None


def stalled(counts, stall=STALL_ROUNDS):
    # Whether the last stall counts hold none below the least before them; a
    # round that ends near done is still going
    if stall < 1:
        raise ValueError(f"a stall of {stall} rounds; it must be at least 1")
    if len(counts) <= stall or counts[-1] <= NEAR_DONE:
        return False
    return min(counts[-stall:]) >= min(counts[:-stall])


def negotiate(router, terminals, order, rounds=ROUNDS, ports=(), stall=STALL_ROUNDS):
    # Route the nets in order, round after round, and lay them on a copy of the router
    return Negotiation(router, terminals, order, ports).run(rounds, stall)
