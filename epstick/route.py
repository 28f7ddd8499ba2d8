# li1 routing inside a cell

import itertools
from dataclasses import dataclass

import gdstk

from epstick.template import EP12

EPS = 1e-6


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

    def length(self):
        return (self.x1 - self.x0) + (self.y1 - self.y0)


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

    # Wires

    def vertical(self, x, start, stop, net):
        low, high = min(start, stop), max(start, stop)
        return rect(x - self.half, low - self.half, x + self.half, high + self.half, net)

    def horizontal(self, y, start, stop, net):
        low, high = min(start, stop), max(start, stop)
        return rect(low - self.half, y - self.half, high + self.half, y + self.half, net)

    def access_x(self, shape, choices):
        return [x for x in choices
                if shape.x0 - EPS <= x - self.half and x + self.half <= shape.x1 + EPS]

    def access_y(self, shape, choices):
        return [y for y in choices
                if shape.y0 - EPS <= y - self.half and y + self.half <= shape.y1 + EPS]

    def clamp_y(self, shape, y):
        return min(max(y, shape.y0 + self.half), shape.y1 - self.half)

    def clamp_x(self, shape, x):
        return min(max(x, shape.x0 + self.half), shape.x1 - self.half)

    def paths(self, source, target, net, xs, ys):
        # Vertical, horizontal, vertical through a track, and the reverse
        for xa, xb in itertools.product(self.access_x(source, xs), self.access_x(target, xs)):
            for y in ys:
                wires = [self.vertical(xa, self.clamp_y(source, y), y, net),
                         self.horizontal(y, xa, xb, net),
                         self.vertical(xb, y, self.clamp_y(target, y), net)]
                yield wires
        for ya, yb in itertools.product(self.access_y(source, ys), self.access_y(target, ys)):
            for x in xs:
                wires = [self.horizontal(ya, self.clamp_x(source, x), x, net),
                         self.vertical(x, ya, yb, net),
                         self.horizontal(yb, x, self.clamp_x(target, x), net)]
                yield wires

    def connect(self, sources, target, net, xs, ys):
        best = None
        for source in sources:
            if source.touches(target):
                return []
            for wires in self.paths(source, target, net, xs, ys):
                cost = sum(wire.length() for wire in wires)
                if best is not None and cost >= best[0] - EPS:
                    continue
                if not self.clean(wires, net):
                    continue
                extra = self.fills(wires, net)
                if extra is None or not self.clean(extra, net):
                    continue
                best = (cost, wires + extra)
        return None if best is None else best[1]

    def route(self, net, terminals):
        # Grow a tree from the first terminal, nearest terminal first
        xs = sorted(set(self.columns) | {round((t.x0 + t.x1) / 2, 6) for t in self.shapes})
        ys = self.rows
        tree = [terminals[0]]
        waiting = list(terminals[1:])
        while waiting:
            waiting.sort(key=lambda t: min(t.distance(s) for s in tree))
            for target in waiting:
                wires = self.connect(tree, target, net, xs, ys)
                if wires is not None:
                    break
            else:
                raise RouteError(f"{self.cell}: net {net} cannot be routed on li1")
            for wire in wires:
                self.add(wire)
            tree += wires + [target]
            waiting.remove(target)

    # Pins

    def crossings(self):
        return [(x, y) for y in self.rows for x in self.columns]

    def square(self, x, y, net):
        return rect(x - self.half, y - self.half, x + self.half, y + self.half, net)

    def covered(self, square, net):
        # A pin square lies inside one piece of its net, or a union of touching pieces
        pieces = [shape for shape in self.net_shapes(net) if shape.touches(square)]
        if any(piece.contains(square) for piece in pieces):
            return True
        rest = gdstk.boolean([gdstk.rectangle((square.x0, square.y0), (square.x1, square.y1))],
                             [gdstk.rectangle((p.x0, p.y0), (p.x1, p.y1)) for p in pieces],
                             "not")
        return sum(polygon.area() for polygon in rest) < 1e-9

    def pin(self, net):
        # A track crossing with a pin square in the net, adding a stub if none is
        for x, y in self.crossings():
            if self.covered(self.square(x, y, net), net):
                return x, y
        pieces = self.net_shapes(net)
        options = []
        for x, y in self.crossings():
            square = self.square(x, y, net)
            for piece in pieces:
                for wires in self.stubs(piece, square, net):
                    options.append((sum(w.length() for w in wires), x, y, wires))
        options.sort(key=lambda option: option[:3])
        for _, x, y, wires in options:
            if not self.clean(wires, net):
                continue
            extra = self.fills(wires, net)
            if extra is None or not self.clean(extra, net):
                continue
            for wire in wires + extra:
                self.add(wire)
            return x, y
        raise RouteError(f"{self.cell}: pin {net} reaches no track crossing on li1")

    def stubs(self, piece, square, net):
        x = (square.x0 + square.x1) / 2
        y = (square.y0 + square.y1) / 2
        if piece.y0 - EPS <= y - self.half and y + self.half <= piece.y1 + EPS:
            yield [square, self.horizontal(y, self.clamp_x(piece, x), x, net)]
        if piece.x0 - EPS <= x - self.half and x + self.half <= piece.x1 + EPS:
            yield [square, self.vertical(x, self.clamp_y(piece, y), y, net)]
