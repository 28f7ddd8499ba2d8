# li1 and met1 routing inside a cell

import bisect
import heapq
import math
from dataclasses import dataclass

import gdstk

from epstick.template import EP12

EPS = 1e-6
BEND = 0.2
BIN = 0.5                     # width of the x bins that shapes are looked up by, in um
VIA = 1.0                     # cost of an mcon, in um of wire
ACROSS = 4.0                  # li1 along a track, per um, when the router is directed
PIN_PAD = 0.32                # met1 over a via1 (0.15) with met1's 0.085 enclosure each side


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float
    net: str
    layer: str = "li1"

    def distance(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return (dx * dx + dy * dy) ** 0.5

    def closer(self, other, limit):
        # distance(other) < limit, without the square root for pairs far apart
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        if dx >= limit:
            return False
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        if dy >= limit:
            return False
        return (dx * dx + dy * dy) ** 0.5 < limit

    def touches(self, other):
        return (self.x0 <= other.x1 + EPS and other.x0 <= self.x1 + EPS and
                self.y0 <= other.y1 + EPS and other.y0 <= self.y1 + EPS)

    def contains(self, other):
        return (self.x0 <= other.x0 + EPS and other.x1 <= self.x1 + EPS and
                self.y0 <= other.y0 + EPS and other.y1 <= self.y1 + EPS)


def rect(x0, y0, x1, y1, net, layer="li1"):
    return Rect(round(min(x0, x1), 6), round(min(y0, y1), 6),
                round(max(x0, x1), 6), round(max(y0, y1), 6), net, layer)


class Router:
    def __init__(self, cell, width, template=EP12, rails=("VDD", "VSS")):
        self.cell = cell
        self.width = width
        self.template = template
        self.rails = set(rails)
        self.half = template.li_width / 2
        self.shapes = []
        self.by_layer = {}
        self.columns = [x for x in (template.column_x(index) for index in range(64))
                        if x + self.half <= width - template.li_space / 2 + EPS]
        self.rows = list(template.signal_tracks)
        self.met1_rows = set(template.met1_tracks)
        self.extra_x = []
        self.layers = ("li1",)
        # With met1 in use, li1 may be told to run across the rows only
        # where met1 cannot, which leaves the channel open for nets that
        # must cross between the rows
        self.directed = False

    # Shapes and rules

    def add(self, shape):
        self.shapes.append(shape)
        bins = self.by_layer.setdefault(shape.layer, {})
        for index in range(math.floor(shape.x0 / BIN), math.floor(shape.x1 / BIN) + 1):
            bins.setdefault(index, []).append(shape)

    def near(self, shape, reach):
        # Shapes of the same layer whose bins lie within reach of the shape
        bins = self.by_layer.get(shape.layer, {})
        found = {}
        for index in range(math.floor((shape.x0 - reach) / BIN),
                           math.floor((shape.x1 + reach) / BIN) + 1):
            for other in bins.get(index, ()):
                found[id(other)] = other
        return found.values()

    def net_shapes(self, net, layer=None):
        return [shape for shape in self.shapes
                if shape.net == net and (layer is None or shape.layer == layer)]

    def space(self, layer):
        t = self.template
        return {"li1": t.li_space, "met1": t.met1_space, "mcon": t.mcon_space}[layer]

    def inside(self, shape):
        t = self.template
        if shape.layer == "met1":
            margin = t.met1_space / 2
            low = t.rail_width / 2 + t.met1_space
        else:
            margin = t.li_space / 2
            low = t.rail_li_width / 2 + t.li_space
        if shape.x0 < margin - EPS or shape.x1 > self.width - margin + EPS:
            return False
        if shape.net in self.rails and shape.layer == "li1":
            return True
        return low - EPS <= shape.y0 and shape.y1 <= t.row_height - low + EPS

    def clean(self, shapes, net):
        # Every mcon keeps ct.2 from every other, of any net
        for shape in shapes:
            if not self.inside(shape):
                return False
            space = self.space(shape.layer)
            for other in self.near(shape, space):
                if ((other.net != net or shape.layer == "mcon")
                        and shape.closer(other, space - EPS)):
                    return False
        return True

    def fills(self, shapes, net):
        # Close gaps narrower than li.3 or met1.2 between pieces of one net
        added = []
        for shape in shapes:
            if shape.layer == "mcon":
                continue
            space = self.space(shape.layer)
            pool = self.net_shapes(net, shape.layer)
            for other in pool + [s for s in shapes if s is not shape and s.layer == shape.layer]:
                gap = shape.distance(other)
                if gap < EPS or gap >= space - EPS:
                    continue
                x0, x1 = max(shape.x0, other.x0), min(shape.x1, other.x1)
                y0, y1 = max(shape.y0, other.y0), min(shape.y1, other.y1)
                if x1 - x0 > EPS:
                    fill = rect(x0, min(shape.y1, other.y1), x1, max(shape.y0, other.y0), net,
                                shape.layer)
                elif y1 - y0 > EPS:
                    fill = rect(min(shape.x1, other.x1), y0, max(shape.x0, other.x0), y1, net,
                                shape.layer)
                else:
                    return None
                added.append(fill)
        return added

    # Grid of wire centres: tracks, contacts and gates

    def grid(self):
        xs = set(self.columns) | set(self.extra_x)
        for shape in self.shapes:
            if shape.layer == "li1" and abs((shape.x1 - shape.x0) - self.template.li_width) < EPS:
                xs.add(round((shape.x0 + shape.x1) / 2, 6))
        ys = set(self.rows)
        return sorted(xs), sorted(ys)

    def square(self, x, y, net, layer="li1"):
        half = self.half if layer == "li1" else self.template.met1_width / 2
        return Rect(round(x - half, 6), round(y - half, 6), round(x + half, 6),
                    round(y + half, 6), net, layer)

    def via(self, x, y, net):
        # mcon with its met1 pad: met1.5 along the track, met1.4 across it
        t = self.template
        half = t.mcon_size / 2
        along = half + t.met1_mcon_enclosure_end
        across = half + t.met1_mcon_enclosure
        return [rect(x - half, y - half, x + half, y + half, net, "mcon"),
                rect(x - along, y - across, x + along, y + across, net, "met1")]

    def search(self, net, sources, targets, layers=None):
        # Cheapest clean path from any source node to any target node. met1
        # runs along the tracks only and meets li1 through an mcon.
        layers = layers or self.layers
        xs, ys = self.grid()
        node_ok, edge_ok, via_ok = {}, {}, {}
        upper = "met1" in layers

        def usable(i, j, layer):
            if (i, j, layer) not in node_ok:
                if layer == "met1" and ys[j] not in self.met1_rows:
                    node_ok[(i, j, layer)] = False
                else:
                    node_ok[(i, j, layer)] = self.clean([self.square(xs[i], ys[j], net, layer)],
                                                        net)
            return node_ok[(i, j, layer)]

        def joinable(a, b, layer):
            key = (min(a, b), max(a, b), layer)
            if key not in edge_ok:
                (i0, j0), (i1, j1) = key[0], key[1]
                half = self.half if layer == "li1" else self.template.met1_width / 2
                wire = rect(xs[i0] - half, ys[j0] - half, xs[i1] + half, ys[j1] + half, net, layer)
                edge_ok[key] = self.clean([wire], net)
            return edge_ok[key]

        def stackable(i, j):
            if (i, j) not in via_ok:
                via_ok[(i, j)] = self.clean(self.via(xs[i], ys[j], net), net)
            return via_ok[(i, j)]

        def covered(shapes, layer):
            # Nodes whose square lies inside one of the shapes
            half = self.half if layer == "li1" else self.template.met1_width / 2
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

        starts = sorted(set().union(*(covered(sources, layer) for layer in layers)))
        goals = covered(targets, "li1")
        if not starts or not goals:
            return None
        queue = [(0.0, node, None) for node in starts]
        heapq.heapify(queue)
        best, came = {}, {}
        for node in starts:
            best[(node, None)] = 0.0
        while queue:
            cost, node, heading = heapq.heappop(queue)
            if cost > best.get((node, heading), math.inf) + EPS:
                continue
            if node in goals:
                path = [node]
                state = (node, heading)
                while state in came:
                    state = came[state]
                    path.append(state[0])
                return [(xs[i], ys[j], layer) for i, j, layer in reversed(path)]
            i, j, layer = node
            steps = ((1, 0), (-1, 0), (0, 1), (0, -1)) if layer == "li1" else ((1, 0), (-1, 0))
            moves = []
            for step in steps:
                other = (i + step[0], j + step[1], layer)
                if not (0 <= other[0] < len(xs) and 0 <= other[1] < len(ys)):
                    continue
                if not usable(*other) or not joinable((i, j), other[:2], layer):
                    continue
                length = abs(xs[other[0]] - xs[i]) + abs(ys[other[1]] - ys[j])
                if upper and self.directed and layer == "li1" and step[1] == 0:
                    length *= ACROSS
                bend = BEND if heading is not None and heading != step else 0.0
                moves.append((other, step, length + bend))
            if upper:
                other = (i, j, "met1" if layer == "li1" else "li1")
                if usable(*other) and stackable(i, j):
                    moves.append((other, (0, 0), VIA))
            for other, step, price in moves:
                total = cost + price
                if total < best.get((other, step), math.inf) - EPS:
                    best[(other, step)] = total
                    came[(other, step)] = (node, heading)
                    heapq.heappush(queue, (total, other, step))
        return None

    def shortfall(self, terminals):
        # A lower bound for li1 alone: every li1 path visits a node at each
        # grid x between its ends, so the nets that must cross one x need as
        # many tracks there that each can use. Gives (x, nets, tracks) at the
        # first x where they cannot all cross, or None.
        xs, _ = self.grid()
        for x, crossing in self.crossings_at(terminals, xs):
            usable = {net: [y for y in self.rows if self.clean([self.square(x, y, net)], net)]
                      for net in crossing}
            tracks = matching(usable)
            if tracks < len(crossing):
                return x, crossing, tracks
        return None

    def rows_shortfall(self, terminals):
        # A lower bound for li1 with met1: met1 runs along the tracks only, so
        # a net with terminals both below and above a track must take li1
        # through a node on it, and the li1 nodes of two nets on one track lie
        # a wire and a space apart. Gives (y, nets, room) at the first track
        # where they cannot all cross, or None.
        xs, ys = self.grid()
        pitch = self.template.li_width + self.template.li_space
        for y, crossing in self.crossings_at(terminals, ys, vertical=True):
            room, last = 0, None
            for x in xs:
                if last is not None and x < last + pitch - EPS:
                    continue
                if any(self.clean([self.square(x, y, net)], net) for net in crossing):
                    room, last = room + 1, x
            if room < len(crossing):
                return y, crossing, room
        return None

    def crossings_at(self, terminals, places, vertical=False):
        # Each grid x (or y) with the signal nets whose terminals lie wholly
        # on both sides of it and none across it
        spans = {}
        for net, shapes in terminals.items():
            if net in self.rails or len(shapes) < 2:
                continue
            spans[net] = [self.node_span(places, group, vertical) for group in touching(shapes)]
        for place in places:
            crossing = []
            for net, groups in spans.items():
                if any(low is None for low, _ in groups):
                    continue
                if any(low <= place + EPS and place <= high + EPS for low, high in groups):
                    continue
                if any(high < place for _, high in groups) and \
                        any(low > place for low, _ in groups):
                    crossing.append(net)
            if crossing:
                yield place, sorted(crossing)

    def node_span(self, places, shapes, vertical=False):
        # Least and greatest x (or y) of the grid nodes that a group of li1 shapes covers
        found = []
        for shape in shapes:
            if shape.layer != "li1":
                continue
            low, high = (shape.y0, shape.y1) if vertical else (shape.x0, shape.x1)
            found += [place for place in places
                      if low + self.half <= place + EPS and place <= high - self.half + EPS]
        return (min(found), max(found)) if found else (None, None)

    def wires(self, points, net, layer="li1"):
        # Straight runs of a path on one layer as rectangles
        half = self.half if layer == "li1" else self.template.met1_width / 2
        shapes = []
        start = points[0]
        for index in range(1, len(points) + 1):
            end = points[index - 1]
            if index < len(points):
                after = points[index]
                straight = (after[0] == start[0]) or (after[1] == start[1])
                if straight:
                    continue
            shapes.append(rect(min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                               max(start[0], end[0]) + half, max(start[1], end[1]) + half,
                               net, layer))
            start = end
        if len(points) == 1:
            shapes = [self.square(*points[0], net, layer)]
        return shapes

    def shapes_of(self, net, points):
        # Runs of each layer, and an mcon with its pad wherever the path changes layer
        shapes, run = [], [points[0]]
        for before, after in zip(points, points[1:]):
            if after[2] != before[2]:
                shapes += self.wires([point[:2] for point in run], net, run[0][2])
                shapes += self.via(before[0], before[1], net)
                run = [after]
            else:
                run.append(after)
        shapes += self.wires([point[:2] for point in run], net, run[0][2])
        return shapes

    def lay(self, net, points):
        # The path's rectangles and the fills they need, or None where a fill
        # is unclean or two of the path's own mcons are closer than ct.2
        shapes = self.shapes_of(net, points)
        cuts = [shape for shape in shapes if shape.layer == "mcon"]
        for index, cut in enumerate(cuts):
            if any(cut.distance(other) < self.space("mcon") - EPS for other in cuts[index + 1:]):
                return None
        extra = self.fills(shapes, net)
        if extra is None or not self.clean(extra, net):
            return None
        for shape in shapes + extra:
            self.add(shape)
        return shapes + extra

    def route(self, net, terminals):
        # Grow a tree from the first terminal; a terminal joins it only by
        # touching a shape of it on its own layer
        tree = [terminals[0]]
        waiting = list(terminals[1:])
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
                return
            laid = None
            tries = [tuple(self.layers)] if self.directed else [("li1",), tuple(self.layers)]
            for layers in dict.fromkeys(tries):
                points = self.search(net, tree, waiting, layers)
                laid = None if points is None else self.lay(net, points)
                if laid is not None:
                    break
            if laid is None:
                raise RouteError(f"{self.cell}: net {net} cannot be routed on "
                                 f"{' or '.join(self.layers)}")
            tree += laid

    # Pins

    def crossings(self):
        return [(x, y) for y in self.rows for x in self.columns]

    def covered(self, square, net):
        # A pin square lies inside the union of its net's li1
        pieces = [shape for shape in self.net_shapes(net, "li1") if shape.touches(square)]
        if any(piece.contains(square) for piece in pieces):
            return True
        rest = gdstk.boolean([gdstk.rectangle((square.x0, square.y0), (square.x1, square.y1))],
                             [gdstk.rectangle((p.x0, p.y0), (p.x1, p.y1)) for p in pieces],
                             "not")
        return sum(polygon.area() for polygon in rest) < 1e-9

    def reachable(self, x, y):
        # Room for the block router's via at a crossing: a met1 pad of
        # PIN_PAD keeps met1.2 from the cell's own met1
        half = PIN_PAD / 2
        pad = Rect(round(x - half, 6), round(y - half, 6), round(x + half, 6),
                   round(y + half, 6), "", "met1")
        space = self.template.met1_space
        return all(pad.distance(other) >= space - EPS for other in self.near(pad, space))

    def pin(self, net):
        # A track crossing with a pin square in the net, with a stub to one if
        # none is; crossings that the block's router can reach from met1 first
        clear = [(x, y) for x, y in self.crossings() if self.reachable(x, y)]
        for crossings in (clear, self.crossings()):
            for x, y in crossings:
                if self.covered(self.square(x, y, net), net):
                    return x, y
            targets = [self.square(x, y, net) for x, y in crossings]
            points = self.search(net, self.net_shapes(net, "li1"), targets, ("li1",))
            if points is not None and self.lay(net, points) is not None:
                return points[-1][:2]
        raise RouteError(f"{self.cell}: pin {net} reaches no track crossing on li1")


def touching(shapes):
    # Groups of shapes of one layer that touch, as the router joins terminals
    groups = []
    for shape in shapes:
        joined = [group for group in groups
                  if any(shape.layer == other.layer and shape.touches(other) for other in group)]
        merged = [shape] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def matching(usable):
    # Most nets that can cross on tracks of their own (augmenting paths)
    owner = {}

    def take(net, seen):
        for track in usable[net]:
            if track in seen:
                continue
            seen.add(track)
            if track not in owner or take(owner[track], seen):
                owner[track] = net
                return True
        return False

    return sum(1 for net in usable if take(net, set()))
