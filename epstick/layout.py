# Transistor-cell layout from sticks

import copy
import math
from dataclasses import dataclass, field

import gdstk

from epstick import frame
from epstick.negotiate import negotiate
from epstick.route import RouteError, Router, rect, touching
from epstick.sticks import ROWS, shared
from epstick.template import EP12

RAILS = {"P": "VDD", "N": "VSS"}

# Greedy wiring of one layout: the first net order, then up to three more,
# each with the net that failed moved to the front. No cell of the library or
# of the larger cases routes on a fourth reorder.
WIRE_TRIES = 4


class LayoutError(Exception):
    pass


class ChannelBound(RouteError):
    # A layout that the li1 crossing bound shows cannot route
    pass


@dataclass
class Drawn:
    cell: object                         # gdstk.Cell
    width: float
    pins: dict                           # port -> (x, y) of its crossing
    gate_area: dict = field(default_factory=dict)
    diff_area: dict = field(default_factory=dict)
    li1: list = field(default_factory=list)
    met1: list = field(default_factory=list)       # wires and via pads, rails aside
    attempts: int = 0                               # routing attempts of the build
    skipped: int = 0                                # of them, refused by the li1 crossing bound
    search: object = None                           # order.Result the build took its order from
    variant: dict = field(default_factory=dict)     # how the build drew and routed it
    blocked: list = field(default_factory=list)     # pins whose crossing has no room for a via


def contacted_nets(sticks, ports):
    # Rails, ports and every net that leaves its own slot are contacted
    uses = {}
    for row in ROWS:
        for slot in sticks.slots[row]:
            if slot is None:
                continue
            for net in {net for net in slot if net is not None}:
                uses[net] = uses.get(net, 0) + 1
        for gate in sticks.gates[row]:
            if gate is not None:
                uses[gate] = uses.get(gate, 0) + 1
    return {net for net, count in uses.items()
            if net in RAILS.values() or net in ports or count >= 2}


class Geometry:
    def __init__(self, name, sticks, columns, ports, phase, template, contact_last=False,
                 sparse=False, corridors=0):
        self.contact_last = contact_last
        self.sparse = sparse
        self.corridors = corridors
        self.name = name
        self.sticks = sticks
        self.columns = columns
        self.ports = ports
        self.phase = phase
        self.t = template
        self.contacted = contacted_nets(sticks, ports)
        self.count = sticks.columns
        self.through = self.through_slots() if corridors else {}

    def through_slots(self):
        # Contacts that carry one signal net at the same place in both rows:
        # a shared slot or a row end, and with corridors of 2 one side of a
        # break too. A straight li1 strip there joins the rows. Keys are
        # (slot, side).
        found = {}
        for index in range(self.count + 1):
            slots = [self.sticks.slots[row][index] for row in ROWS]
            if any(slot is None for slot in slots):
                continue
            if all(shared(slot) for slot in slots):
                places = [("only", slots[0][0], slots[1][0])]
            elif not any(shared(slot) for slot in slots) and (
                    self.corridors > 1 or index in (0, self.count)):
                places = [("left", slots[0][0], slots[1][0]),
                          ("right", slots[0][1], slots[1][1])]
            else:
                continue
            for side, p_net, n_net in places:
                if (p_net is not None and p_net == n_net and p_net in self.contacted
                        and p_net not in RAILS.values()):
                    found[(index, side)] = p_net
        return found

    def through_at(self, index, side):
        # Whether the contact on this side of the slot is a through contact
        if side == "only" or shared(self.sticks.slots["P"][index]):
            return (index, "only") in self.through
        return (index, side) in self.through

    def corridor_offset(self):
        # Gate edge to the centre of a through strip that clears the pads of
        # both neighbouring gates by li.3
        t = self.t
        reach = t.licon_size / 2 + t.li_licon_enclosure_end
        return reach + t.li_space + t.li_width / 2 - t.gate_length / 2

    # Vertical figures

    def finger_width(self, row, column):
        finger = self.columns[column].finger(row)
        return None if finger is None else finger.width

    def band(self, row, width):
        if row == "N":
            return self.t.ndiff_bottom, self.t.ndiff_bottom + width
        return self.t.pdiff_top - width, self.t.pdiff_top

    def gate_of(self, column):
        # The one gate net of a column, or None for a cut column
        gates = {gate for gate in (self.sticks.gates["P"][column], self.sticks.gates["N"][column])
                 if gate is not None}
        return gates.pop() if len(gates) == 1 else None

    def groups(self):
        # Runs of neighbouring columns on one gate net, joined in poly in the channel
        runs = []
        for column in range(self.count):
            gate = self.gate_of(column)
            if runs and gate is not None and self.gate_of(runs[-1][-1]) == gate:
                runs[-1].append(column)
            else:
                runs.append([column])
        return runs

    def group_of(self, column):
        return next(index for index, run in enumerate(self.groups()) if column in run)

    def pads(self, column):
        # Contact tracks of a column: a cut column uses both, groups alternate
        p_gate, n_gate = self.sticks.gates["P"][column], self.sticks.gates["N"][column]
        if p_gate and n_gate and p_gate != n_gate:
            return [(self.t.contact_track_n, n_gate), (self.t.contact_track_p, p_gate)]
        track = (self.t.contact_track_n if (self.group_of(column) + self.phase) % 2 == 0
                 else self.t.contact_track_p)
        return [(track, p_gate or n_gate)]

    def contact_column(self, column):
        # The column of a group that carries its poly contact
        run = self.groups()[self.group_of(column)]
        return run[-1] if self.contact_last else run[0]

    # Horizontal compaction

    def end_length(self, net, index=None, side=None):
        t = self.t
        if index is not None and self.through_at(index, side):
            return self.corridor_offset() + t.licon_size / 2 + t.licon_diff_enclosure
        if net in self.contacted:
            return t.contact_to_gate + t.licon_size + t.licon_diff_enclosure
        return t.diff_past_gate

    def pad_width(self):
        return self.t.licon_size + 2 * self.t.pad_enclosure_side

    def gap(self, index):
        # Space between the poly edges of columns index - 1 and index
        t = self.t
        need = self.pad_width() / 2 + t.poly_space - t.gate_length / 2
        left_tracks = {track for track, _ in self.pads(index - 1)}
        right_tracks = {track for track, _ in self.pads(index)}
        if left_tracks & right_tracks and self.group_of(index - 1) != self.group_of(index):
            # Pads side by side on one track: poly.2 between the poly pads and
            # li.3 between their li1, which reaches li.5 past each licon
            li_pad = t.licon_size + 2 * t.li_licon_enclosure_end
            need = max(need, self.pad_width() + t.poly_space - t.gate_length,
                       li_pad + t.li_space - t.gate_length)
        for row in ROWS:
            slot = self.sticks.slots[row][index]
            if slot is None or slot[0] is None or slot[1] is None:
                continue
            if shared(slot):
                if slot[0] in self.contacted:
                    need = max(need, 2 * t.contact_to_gate + t.licon_size)
                if self.through_at(index, "only"):
                    need = max(need, 2 * self.corridor_offset())
                widths = {self.finger_width(row, index - 1), self.finger_width(row, index)}
                if len(widths) > 1:
                    # The diffusion steps poly.4 past the narrow gate and keeps
                    # the wide finger's full width poly.7 past its own gate
                    need = max(need, t.poly_diff_space + t.diff_past_gate)
            else:
                need = max(need, self.end_length(slot[0], index, "left") + t.diff_space
                           + self.end_length(slot[1], index, "right"))
        # A contact in a shared slot is centred between the gates, so the gap
        # is kept to whole pairs of grid steps to leave its licon on the grid
        pair = 2 * t.grid
        return round(math.ceil(need / pair - 1e-6) * pair, 6)

    def place(self):
        t = self.t
        self.left = [0.0]
        for index in range(1, self.count):
            self.left.append(self.left[-1] + t.gate_length + self.gap(index))
        low, high = math.inf, -math.inf
        for row in ROWS:
            for column in range(self.count):
                if self.finger_width(row, column) is None:
                    continue
                x0, x1 = self.diffusion_x(row, column)
                low, high = min(low, x0), max(high, x1)
        span = high - low
        sites = math.ceil((span + t.diff_space) / t.site_width - 1e-9)
        self.width = round(sites * t.site_width, 6)
        shift = t.snap((self.width - span) / 2 - low)
        if (self.width - span) / 2 - low - shift > 1e-9:
            shift = round(shift + t.grid, 6)
        self.left = [round(x + shift, 6) for x in self.left]

    def gate_x(self, column):
        return self.left[column] + self.t.gate_length / 2

    def diffusion_x(self, row, column):
        # A finger's diffusion reaches the middle of a shared slot or its end
        t = self.t
        edges = []
        for side, slot_index in ((-1, column), (1, column + 1)):
            slot = self.sticks.slots[row][slot_index]
            near = self.left[column] if side < 0 else self.left[column] + t.gate_length
            if shared(slot):
                neighbour = column - 1 if side < 0 else column + 1
                other = (self.left[neighbour] + t.gate_length if side < 0
                         else self.left[neighbour])
                mine = self.finger_width(row, column)
                theirs = self.finger_width(row, neighbour)
                if mine > theirs + 1e-9:
                    edges.append(other - side * t.poly_diff_space)
                elif mine < theirs - 1e-9:
                    edges.append(near + side * t.poly_diff_space)
                else:
                    edges.append((near + other) / 2)
            else:
                net = slot[0] if side > 0 else slot[1]
                edges.append(near + side * self.end_length(
                    net, slot_index, "left" if side > 0 else "right"))
        return edges[0], edges[1]

    def contact_x(self, row, slot_index, side):
        # Centre of the licons on one side of a slot
        t = self.t
        slot = self.sticks.slots[row][slot_index]
        if shared(slot):
            return (self.left[slot_index - 1] + t.gate_length + self.left[slot_index]) / 2
        offset = t.contact_to_gate + t.licon_size / 2
        if self.through_at(slot_index, side):
            offset = self.corridor_offset()
        if side == "left":
            return self.left[slot_index - 1] + t.gate_length + offset
        return self.left[slot_index] - offset

    def contact_tracks(self, row, width):
        t = self.t
        bottom, top = self.band(row, width)
        half = t.licon_size / 2
        edge = t.licon_diff_enclosure_end
        tracks = [y for y in (t.track_y(index) for index in range(t.tracks))
                  if y - half - edge >= bottom - 1e-9 and y + half + edge <= top + 1e-9]
        if not tracks:
            return [round((bottom + top) / 2, 6)]
        if self.sparse:
            # One licon, the one farthest from the channel, frees the tracks near it
            return [tracks[0]] if row == "N" else [tracks[-1]]
        return tracks


def draw(name, sticks, columns, ports, phase=0, template=EP12, contact_last=False,
         sparse=False, layers=("li1",), directed=False, corridors=0, negotiated=False):
    geometry = Geometry(name, sticks, columns, ports, phase, template, contact_last, sparse,
                        corridors)
    geometry.place()
    t = template
    cell, width = frame.new_cell(name, round(geometry.width / t.site_width), t)
    frame.draw_rails(cell, width, t)
    frame.draw_nwell(cell, width, t)
    frame.draw_implants(cell, width, template=t)
    frame.label_wells(cell, width, t)

    router = Router(name, width, t)
    router.extra_x = [geometry.gate_x(column) for column in range(geometry.count)]
    terminals = {}
    strips = {}
    gate_area, diff_area = {}, {}
    half_licon = t.licon_size / 2

    # Diffusion and the contacts on it
    for row in ROWS:
        for column in range(geometry.count):
            finger_width = geometry.finger_width(row, column)
            if finger_width is None:
                continue
            bottom, top = geometry.band(row, finger_width)
            x0, x1 = geometry.diffusion_x(row, column)
            frame.box(cell, t, "diff", x0, bottom, x1, top)
            gate = sticks.gates[row][column]
            gate_area[gate] = gate_area.get(gate, 0.0) + finger_width * t.gate_length
            left_net = sticks.slots[row][column][1]
            right_net = sticks.slots[row][column + 1][0]
            gate_left = geometry.left[column]
            gate_right = gate_left + t.gate_length
            diff_area[left_net] = diff_area.get(left_net, 0.0) + (gate_left - x0) * finger_width
            diff_area[right_net] = diff_area.get(right_net, 0.0) + (x1 - gate_right) * finger_width

        for index, slot in enumerate(sticks.slots[row]):
            if slot is None:
                continue
            sides = [("only", slot[0])] if shared(slot) else [("left", slot[0]), ("right", slot[1])]
            for side, net in sides:
                if net is None or net not in geometry.contacted:
                    continue
                widths = [geometry.finger_width(row, column)
                          for column in (index - 1, index) if 0 <= column < geometry.count]
                widths = [w for w in widths if w is not None]
                if side == "left":
                    widths = [geometry.finger_width(row, index - 1)]
                elif side == "right":
                    widths = [geometry.finger_width(row, index)]
                x = geometry.contact_x(row, index, side if side != "only" else "left")
                tracks = geometry.contact_tracks(row, min(widths))
                for y in tracks:
                    frame.box(cell, t, "licon", x - half_licon, y - half_licon,
                              x + half_licon, y + half_licon)
                low = tracks[0] - half_licon - t.li_licon_enclosure_end
                high = tracks[-1] + half_licon + t.li_licon_enclosure_end
                if net == RAILS[row]:
                    if row == "N":
                        low = 0.0
                    else:
                        high = t.row_height
                strip = rect(x - t.li_width / 2, low, x + t.li_width / 2, high, net)
                router.add(strip)
                terminals.setdefault(net, []).append(strip)
                strips[(row, index, side)] = strip

    # Straight strips through the channel at the through contacts
    for (index, side), net in geometry.through.items():
        low, high = strips[("N", index, side)], strips[("P", index, side)]
        join = rect(low.x0, low.y1, low.x1, high.y0, net)
        router.add(join)
        terminals[net].append(join)

    # Poly, pads and their contacts
    for column in range(geometry.count):
        x = geometry.gate_x(column)
        pads = geometry.pads(column)
        half_gate = t.gate_length / 2
        pad_half_x = geometry.pad_width() / 2
        pad_half_y = half_licon + t.pad_enclosure_end
        p_width = geometry.finger_width("P", column)
        n_width = geometry.finger_width("N", column)
        bottom = (t.ndiff_bottom - t.poly_past_diff if n_width is not None
                  else min(track for track, _ in pads) - pad_half_y)
        top = (t.pdiff_top + t.poly_past_diff if p_width is not None
               else max(track for track, _ in pads) + pad_half_y)
        if len(pads) == 2:
            frame.box(cell, t, "poly", x - half_gate, bottom, x + half_gate, pads[0][0] + pad_half_y)
            frame.box(cell, t, "poly", x - half_gate, pads[1][0] - pad_half_y, x + half_gate, top)
        else:
            frame.box(cell, t, "poly", x - half_gate, bottom, x + half_gate, top)
        run = geometry.groups()[geometry.group_of(column)]
        if len(pads) == 1 and len(run) > 1:
            # One poly bar joins the gates of a group along its pad track
            if column == run[0]:
                last = geometry.gate_x(run[-1])
                track = pads[0][0]
                frame.box(cell, t, "poly", x - pad_half_x, track - pad_half_y,
                          last + pad_half_x, track + pad_half_y)
            if column != geometry.contact_column(column):
                continue
        for track, net in pads:
            frame.box(cell, t, "poly", x - pad_half_x, track - pad_half_y,
                      x + pad_half_x, track + pad_half_y)
            frame.box(cell, t, "licon", x - half_licon, track - half_licon,
                      x + half_licon, track + half_licon)
            npc = half_licon + t.npc_enclosure
            frame.box(cell, t, "npc", x - npc, track - npc, x + npc, track + npc)
            # li1 takes its li.5 end enclosure across the gate, so that the
            # pads leave the 1.19, 1.87 and 2.55 tracks free
            reach = half_licon + t.li_licon_enclosure_end
            pad = rect(x - reach, track - half_licon, x + reach, track + half_licon, net)
            router.add(pad)
            terminals.setdefault(net, []).append(pad)

    merge_npc(cell, t)

    # No routing can succeed where more nets must cross one track on li1 than
    # it has room for, or, on li1 alone, cross one x than it has tracks for
    short = router.rows_shortfall(terminals)
    if short is not None:
        y, nets, room = short
        raise ChannelBound(f"{name}: {len(nets)} nets ({', '.join(nets)}) must cross "
                           f"y = {y:.3f} on li1, where {room} of them have room")
    if "met1" not in layers:
        short = router.shortfall(terminals)
        if short is not None:
            x, nets, tracks = short
            raise ChannelBound(f"{name}: {len(nets)} nets ({', '.join(nets)}) must cross "
                               f"x = {x:.3f} on li1, where {tracks} of them can have a track")

    # Nets across the cell, then a crossing for every signal pin
    router.layers = tuple(layers)
    router.directed = directed
    router = wire(name, router, terminals, ports, negotiated)
    check_spacing(name, router.shapes, t)
    for shape in router.shapes:
        frame.box(cell, t, shape.layer, shape.x0, shape.y0, shape.x1, shape.y1)
    for port, (x, y) in router.pins.items():
        half = t.pin_square / 2
        frame.box(cell, t, "li1.pin", x - half, y - half, x + half, y + half)
        frame.label(cell, t, "li1.label", port, x, y)

    # A pin whose li1 crossing has no room for the block router's via also
    # takes its net's met1 as pin geometry, one label on each connected piece,
    # so that the router can land a via1 on the wire itself
    blocked = sorted(port for port, (x, y) in router.pins.items() if not router.reachable(x, y))
    for port in blocked:
        wires = [shape for shape in router.shapes if shape.layer == "met1" and shape.net == port]
        for piece in touching(wires):
            largest = max(piece, key=lambda shape: (shape.x1 - shape.x0) * (shape.y1 - shape.y0))
            frame.box(cell, t, "met1.pin", largest.x0, largest.y0, largest.x1, largest.y1)
            frame.label(cell, t, "met1.label", port, round((largest.x0 + largest.x1) / 2, 6),
                        round((largest.y0 + largest.y1) / 2, 6))
    return Drawn(cell, width, router.pins, gate_area, diff_area,
                 [shape for shape in router.shapes if shape.layer == "li1"],
                 [shape for shape in router.shapes if shape.layer == "met1"],
                 blocked=blocked)


def wire(name, fixed, terminals, ports, negotiated=False):
    # Route nets with more terminals first; a net that fails goes first next time
    signal_nets = [net for net in terminals if net not in RAILS.values()]
    signal_nets.sort(key=lambda net: (-len(terminals[net]), net))
    if fixed.directed:
        # Nets that only join the rows at one place go first, straight down
        # the column, before the gate nets spread along the tracks
        signal_nets.sort(key=lambda net: spread(terminals[net]))
    if negotiated:
        signal_ports = [port for port in ports if port in signal_nets]
        router = negotiate(fixed, terminals, signal_nets, ports=signal_ports)
        return pin_ports(name, router, terminals, ports)
    first_error = None
    for _ in range(min(len(signal_nets) + 1, WIRE_TRIES)):
        router = copy.deepcopy(fixed)
        try:
            for net in signal_nets:
                if len(terminals[net]) > 1:
                    failing = net
                    router.route(net, terminals[net])
            failing = None
            return pin_ports(name, router, terminals, ports)
        except RouteError as error:
            first_error = first_error or error
            failing = getattr(error, "port", None) or failing
            if signal_nets[0] == failing or failing not in signal_nets:
                break
            signal_nets.remove(failing)
            signal_nets.insert(0, failing)
    raise first_error


def pin_ports(name, router, terminals, ports):
    # A track crossing for every signal port
    router.pins = {}
    for port in ports:
        if port in RAILS.values() or port in ("VPB", "VNB"):
            continue
        if port not in terminals:
            raise LayoutError(f"{name}: port {port} touches no device")
        try:
            router.pins[port] = router.pin(port)
        except RouteError as error:
            error.port = port
            raise
    return router


def spread(shapes):
    # Width of the span that a net's terminals cover along the row
    return round(max(shape.x1 for shape in shapes) - min(shape.x0 for shape in shapes), 6)


def check_spacing(name, shapes, template):
    # li.3 and met1.2 between every two nets, fixed shapes included, and ct.2
    # between every two mcons
    space = {"li1": template.li_space, "met1": template.met1_space, "mcon": template.mcon_space}
    for index, shape in enumerate(shapes):
        for other in shapes[index + 1:]:
            if other.layer != shape.layer:
                continue
            if ((other.net != shape.net or shape.layer == "mcon")
                    and shape.distance(other) < space[shape.layer] - 1e-6):
                raise RouteError(f"{name}: {shape.layer} of {shape.net} and {other.net} are "
                                 f"{shape.distance(other):.3f} um apart")


def merge_npc(cell, template):
    # Join npc boxes closer than npc.2 so that no narrow gap is left
    number, datatype = template.layers["npc"]
    boxes = [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    if not boxes:
        return
    grown = gdstk.offset(boxes, 0.27 / 2, join="miter")
    merged = gdstk.offset(grown, -0.27 / 2, join="miter", layer=number, datatype=datatype)
    cell.remove(*boxes)
    for polygon in merged:
        cell.add(polygon)
