# li1 routing inside a cell

import heapq
import math
from dataclasses import dataclass

import gdstk

from epstick.template import EP12

EPS = 1e-6
BEND = 0.2


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float
    net: str

    def distance(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return (dx * dx + dy * dy) ** 0.5

    def touches(self, other):
        return (self.x0 <= other.x1 + EPS and other.x0 <= self.x1 + EPS and
                self.y0 <= other.y1 + EPS and other.y0 <= self.y1 + EPS)

    def contains(self, other):
        return (self.x0 <= other.x0 + EPS and other.x1 <= self.x1 + EPS and
                self.y0 <= other.y0 + EPS and other.y1 <= self.y1 + EPS)


def rect(x0, y0, x1, y1, net):
    return Rect(round(min(x0, x1), 6), round(min(y0, y1), 6),
                round(max(x0, x1), 6), round(max(y0, y1), 6), net)


class Router:
    def __init__(self, cell, width, template=EP12, rails=("VDD", "VSS")):
        self.cell = cell
        self.width = width
        self.template = template
        self.rails = set(rails)
        self.half = template.li_width / 2
        self.shapes = []
        self.columns = [x for x in (template.column_x(index) for index in range(64))
                        if x + self.half <= width - template.li_space / 2 + EPS]
        self.rows = list(template.signal_tracks)
        self.extra_x = []

    # Shapes and rules

    def add(self, shape):
        self.shapes.append(shape)

    def net_shapes(self, net):
        return [shape for shape in self.shapes if shape.net == net]

    def inside(self, shape):
        margin = self.template.li_space / 2
        if shape.x0 < margin - EPS or shape.x1 > self.width - margin + EPS:
            return False
        if shape.net in self.rails:
            return True
        low = self.template.rail_li_width / 2 + self.template.li_space
        return low - EPS <= shape.y0 and shape.y1 <= self.template.row_height - low + EPS

    def clean(self, shapes, net):
        space = self.template.li_space
        for shape in shapes:
            if not self.inside(shape):
                return False
            for other in self.shapes:
                if other.net != net and shape.distance(other) < space - EPS:
                    return False
        return True

    def fills(self, shapes, net):
        # Close gaps narrower than li.3 between pieces of one net
        space = self.template.li_space
        added = []
        pool = self.net_shapes(net)
        for shape in shapes:
            for other in pool + [s for s in shapes if s is not shape]:
                gap = shape.distance(other)
                if gap < EPS or gap >= space - EPS:
                    continue
                x0, x1 = max(shape.x0, other.x0), min(shape.x1, other.x1)
                y0, y1 = max(shape.y0, other.y0), min(shape.y1, other.y1)
                if x1 - x0 > EPS:
                    fill = rect(x0, min(shape.y1, other.y1), x1, max(shape.y0, other.y0), net)
                elif y1 - y0 > EPS:
                    fill = rect(min(shape.x1, other.x1), y0, max(shape.x0, other.x0), y1, net)
                else:
                    return None
                added.append(fill)
        return added

    # Grid of wire centres: tracks, contacts and gates

    def grid(self):
        xs = set(self.columns) | set(self.extra_x)
        for shape in self.shapes:
            if abs((shape.x1 - shape.x0) - self.template.li_width) < EPS:
                xs.add(round((shape.x0 + shape.x1) / 2, 6))
        ys = set(self.rows)
        return sorted(xs), sorted(ys)

    def square(self, x, y, net):
        return rect(x - self.half, y - self.half, x + self.half, y + self.half, net)

    def search(self, net, sources, targets):
        # Cheapest clean path of li1 from any source node to any target node
        xs, ys = self.grid()
        node_ok, edge_ok = {}, {}

        def usable(i, j):
            if (i, j) not in node_ok:
                node_ok[(i, j)] = self.clean([self.square(xs[i], ys[j], net)], net)
            return node_ok[(i, j)]

        def joinable(a, b):
            key = (a, b) if a < b else (b, a)
            if key not in edge_ok:
                (i0, j0), (i1, j1) = key
                wire = rect(xs[i0] - self.half, ys[j0] - self.half,
                            xs[i1] + self.half, ys[j1] + self.half, net)
                edge_ok[key] = self.clean([wire], net)
            return edge_ok[key]

        def inside(i, j, shapes):
            square = self.square(xs[i], ys[j], net)
            return any(shape.contains(square) for shape in shapes)

        nodes = [(i, j) for i in range(len(xs)) for j in range(len(ys))]
        starts = [node for node in nodes if inside(*node, sources)]
        goals = {node for node in nodes if inside(*node, targets)}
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
                return [(xs[i], ys[j]) for i, j in reversed(path)]
            i, j = node
            for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                other = (i + step[0], j + step[1])
                if not (0 <= other[0] < len(xs) and 0 <= other[1] < len(ys)):
                    continue
                if not usable(*other) or not joinable(node, other):
                    continue
                length = abs(xs[other[0]] - xs[i]) + abs(ys[other[1]] - ys[j])
                bend = BEND if heading is not None and heading != step else 0.0
                total = cost + length + bend
                if total < best.get((other, step), math.inf) - EPS:
                    best[(other, step)] = total
                    came[(other, step)] = (node, heading)
                    heapq.heappush(queue, (total, other, step))
        return None

    def wires(self, points, net):
        # Straight runs of a path as rectangles
        shapes = []
        start = points[0]
        for index in range(1, len(points) + 1):
            end = points[index - 1]
            if index < len(points):
                after = points[index]
                straight = (after[0] == start[0]) or (after[1] == start[1])
                if straight:
                    continue
            shapes.append(rect(min(start[0], end[0]) - self.half, min(start[1], end[1]) - self.half,
                               max(start[0], end[0]) + self.half, max(start[1], end[1]) + self.half,
                               net))
            start = end
        if len(points) == 1:
            shapes = [self.square(*points[0], net)]
        return shapes

    def lay(self, net, points):
        # The path's rectangles and the fills they need, or None where a fill is unclean
        shapes = self.wires(points, net)
        extra = self.fills(shapes, net)
        if extra is None or not self.clean(extra, net):
            return None
        for shape in shapes + extra:
            self.add(shape)
        return shapes + extra

    def route(self, net, terminals):
        # Grow a tree from the first terminal; a terminal joins it only by touching it
        tree = [terminals[0]]
        waiting = list(terminals[1:])
        while True:
            joined = True
            while joined:
                joined = False
                for terminal in list(waiting):
                    if any(terminal.touches(shape) for shape in tree):
                        tree.append(terminal)
                        waiting.remove(terminal)
                        joined = True
            if not waiting:
                return
            points = self.search(net, tree, waiting)
            laid = None if points is None else self.lay(net, points)
            if laid is None:
                raise RouteError(f"{self.cell}: net {net} cannot be routed on li1")
            tree += laid

    # Pins

    def crossings(self):
        return [(x, y) for y in self.rows for x in self.columns]

    def covered(self, square, net):
        # A pin square lies inside the union of its net's li1
        pieces = [shape for shape in self.net_shapes(net) if shape.touches(square)]
        if any(piece.contains(square) for piece in pieces):
            return True
        rest = gdstk.boolean([gdstk.rectangle((square.x0, square.y0), (square.x1, square.y1))],
                             [gdstk.rectangle((p.x0, p.y0), (p.x1, p.y1)) for p in pieces],
                             "not")
        return sum(polygon.area() for polygon in rest) < 1e-9

    def pin(self, net):
        # A track crossing with a pin square in the net, with a stub to one if none is
        for x, y in self.crossings():
            if self.covered(self.square(x, y, net), net):
                return x, y
        targets = [self.square(x, y, net) for x, y in self.crossings()]
        points = self.search(net, self.net_shapes(net), targets)
        if points is None or self.lay(net, points) is None:
            raise RouteError(f"{self.cell}: pin {net} reaches no track crossing on li1")
        return points[-1]
