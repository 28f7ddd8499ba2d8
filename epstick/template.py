# ep12 row template
#
# Every number of the row lives here once. Each names the kit rule that sets
# it, from the KLayout deck sky130A_mr.drc or, where only Magic checks it,
# from Magic's sky130A tech file. The gate channel follows Magic's rules,
# which are stricter than the KLayout deck there.

from dataclasses import dataclass, field, replace


# Kit layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "areaid.standardc": (81, 4),
    "areaid.diode": (81, 23),
}


@dataclass(frozen=True)
class Template:
    name: str = "ep12"
    site: str = "unitep12"
    grid: float = 0.005                # kit manufacturing grid

    # Horizontal tracks: li.1 0.17 width plus li.3 0.17 spacing, also the
    # met1 pitch of the kit's sky130hd technology LEF
    track_pitch: float = 0.34
    tracks: int = 12

    # Vertical li1 tracks and the site: the li1 x pitch and met2 pitch of the
    # kit's sky130hd technology LEF
    column_pitch: float = 0.46

    # Rails: met1 as wide as the sky130hd followpins, li1 at li.1 width,
    # mcon at ct.1 size, one a column (ct.2 needs 0.19 between them)
    rail_width: float = 0.48
    rail_li_width: float = 0.17
    mcon_size: float = 0.17

    # Signal pins: a 0.17 square of li1 (li.1) around a track crossing
    pin_square: float = 0.17

    # Wells and implants. Review finding 1: a poly contact on the 2.21 track
    # ends at 2.295, and psdm must keep licon.9 0.11 from it, so the implant
    # edge and the nwell edge sit at 2.405. nwell.1 asks 0.84, which a
    # 0.46 cell only reaches with 0.19 of nwell past each side and the top.
    nwell_edge: float = 2.405
    nwell_overhang: float = 0.19

    # n diffusion. The bottom is poly.2/2 (0.105) from the row edge plus the
    # poly.8 end cap (0.13); the top stays licon.14 (0.19) below the poly
    # contact on the 1.53 track, less 0.02 to keep a 1.00 um finger.
    ndiff_bottom: float = 0.235
    ndiff_top: float = 1.235

    # p diffusion. The bottom is difftap.8 (0.18) inside the nwell edge; the
    # top keeps poly.8 and poly.2/2 below the VDD row edge.
    pdiff_bottom: float = 2.585
    pdiff_top: float = 3.825

    # Gate channel: poly contacts on these two tracks only, alternating
    # between neighbouring gates (poly.2 0.21 between pads at 0.43 pitch)
    contact_track_n: float = 1.53
    contact_track_p: float = 2.21

    # Contacts: licon.1 size, licon.2 spacing, licon.5a and licon.5c
    # enclosure by diffusion, licon.7 enclosure by tap in one direction,
    # li.5 enclosure of licon in one direction
    licon_size: float = 0.17
    licon_space: float = 0.17
    licon_diff_enclosure: float = 0.04
    licon_diff_enclosure_end: float = 0.06
    licon_tap_enclosure_end: float = 0.12
    li_licon_enclosure_end: float = 0.08

    # Taps: difftap.10 nwell around an ntap, difftap.11 from a ptap to the
    # nwell, nsd.5 and psd.5 implant around a tap, difftap.1 width
    ntap_nwell_enclosure: float = 0.18
    ptap_nwell_space: float = 0.13
    tap_implant_enclosure: float = 0.125
    tap_width: float = 0.17

    # nsdm.1 and psdm.1: the tap's implants keep this from the implant edge,
    # so that no implant of a neighbour meets one of the tap's at a corner
    implant_space: float = 0.38

    # Gates: poly.1a length, poly.2 spacing, poly.7 diffusion past a gate,
    # poly.8 poly past diffusion, poly.4 poly beside diffusion, and licon.11
    # diffusion contact to gate, which Magic relaxes to 0.05 for standard-cell
    # gates inside areaid.standardc (0.055 elsewhere)
    gate_length: float = 0.15
    poly_space: float = 0.21
    diff_past_gate: float = 0.25
    poly_past_diff: float = 0.13
    poly_diff_space: float = 0.075
    contact_to_gate: float = 0.05

    # Poly contact pads: licon.8 (0.05) across the gate, licon.8a (0.08)
    # along it, npc around the licon (licon.6 asks 0.045 in the core)
    pad_enclosure_side: float = 0.05
    pad_enclosure_end: float = 0.08
    npc_enclosure: float = 0.10

    # difftap.3 between diffusions; li.1 and li.3 for routing
    diff_space: float = 0.27
    li_width: float = 0.17
    li_space: float = 0.17

    # met1 inside a cell, where li1 alone cannot wire a net: met1.1 width,
    # met1.2 spacing, met1.4 and met1.5 enclosure of mcon, and ct.2 between
    # mcons. The wires run on the horizontal tracks between the rails.
    met1_width: float = 0.14
    met1_space: float = 0.14
    met1_mcon_enclosure: float = 0.03
    met1_mcon_enclosure_end: float = 0.06
    mcon_space: float = 0.19

    # Smallest finger: the combined models have no nfet_01v8 bin below 0.42
    min_finger_n: float = 0.42
    min_finger_p: float = 0.42

    layers: dict = field(default_factory=lambda: dict(LAYERS))

    # Derived figures
    @property
    def row_height(self):
        return round(self.tracks * self.track_pitch, 6)

    @property
    def site_width(self):
        return self.column_pitch

    # Tracks sit half a pitch in from the cell edges
    @property
    def track_offset(self):
        return round(self.track_pitch / 2, 6)

    @property
    def column_offset(self):
        return round(self.column_pitch / 2, 6)

    @property
    def max_finger_n(self):
        return round(self.ndiff_top - self.ndiff_bottom, 6)

    @property
    def max_finger_p(self):
        return round(self.pdiff_top - self.pdiff_bottom, 6)

    @property
    def signal_tracks(self):
        # Horizontal tracks whose li1 keeps li.3 from both rails
        low = self.rail_li_width / 2 + self.li_space + self.li_width / 2
        high = self.row_height - low
        return [self.track_y(index) for index in range(self.tracks)
                if low - 1e-9 <= self.track_y(index) <= high + 1e-9]

    @property
    def met1_tracks(self):
        # Horizontal tracks whose met1 via pads keep met1.2 from both rails
        pad = self.mcon_size / 2 + self.met1_mcon_enclosure
        low = self.rail_width / 2 + self.met1_space + pad
        high = self.row_height - low
        return [self.track_y(index) for index in range(self.tracks)
                if low - 1e-9 <= self.track_y(index) <= high + 1e-9]

    def track_y(self, index):
        return round(self.track_offset + index * self.track_pitch, 6)

    def column_x(self, index):
        return round(self.column_offset + index * self.column_pitch, 6)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < 1e-6

    def on_track(self, y):
        index = (y - self.track_offset) / self.track_pitch
        return abs(index - round(index)) < 1e-6 and 0 <= round(index) < self.tracks

    def problems(self):
        # Rules that the figures must keep between themselves
        found = []

        def need(condition, text):
            if not condition:
                found.append(text)

        half_licon = self.licon_size / 2
        for name in ("track_pitch", "column_pitch", "rail_width", "nwell_edge",
                     "ndiff_bottom", "ndiff_top", "pdiff_bottom", "pdiff_top"):
            value = getattr(self, name)
            need(value > 0, f"{name} must be positive, is {value}")
            need(self.on_grid(value), f"{name} {value} is off the {self.grid} grid")
        need(self.tracks > 0, f"tracks must be positive, is {self.tracks}")
        need(self.on_grid(self.track_offset),
             f"track offset {self.track_offset} is off the {self.grid} grid")
        need(self.on_grid(self.column_offset),
             f"column offset {self.column_offset} is off the {self.grid} grid")

        # Rows and sites
        need(self.track_pitch >= 0.17 + 0.17 - 1e-9,
             f"track pitch {self.track_pitch} is below li.1 plus li.3 (0.34)")
        need(self.site_width + 2 * self.nwell_overhang >= 0.84 - 1e-9,
             "nwell of one site is below nwell.1 (0.84)")
        need(self.mcon_size <= self.rail_li_width + 1e-9,
             "the li1 rail does not cover its mcon (ct.4)")
        need(self.column_pitch - self.mcon_size >= 0.19 - 1e-9,
             "rail mcons are closer than ct.2 (0.19)")
        need(self.rail_width / 2 - half_licon >= 0.06 - 1e-9,
             "the met1 rail encloses its mcon by less than met1.5 (0.06)")

        # Gate channel, review finding 1
        for name in ("contact_track_n", "contact_track_p"):
            need(self.on_track(getattr(self, name)),
                 f"{name} {getattr(self, name)} is not on a horizontal track")
        need(self.contact_track_n < self.contact_track_p,
             "the n contact track must lie below the p contact track")
        need(self.nwell_edge - (self.contact_track_p + half_licon) >= 0.11 - 1e-9,
             "psdm edge is closer than licon.9 (0.11) to the poly contact on the p track")
        need(self.pdiff_bottom - (self.contact_track_p + half_licon) >= 0.235 - 1e-9,
             "p diffusion is closer than licon.9 with psdm.5a (0.235) to the p-track contact")
        need((self.contact_track_n - half_licon) - self.ndiff_top >= 0.19 - 1e-9,
             "n diffusion is closer than licon.14 (0.19) to the n-track contact")
        need(self.pdiff_bottom - self.nwell_edge >= 0.18 - 1e-9,
             "p diffusion lies less than difftap.8 (0.18) inside the nwell")
        need(self.nwell_edge - self.ndiff_top >= 0.34 - 1e-9,
             "n diffusion is closer than difftap.9 (0.34) to the nwell")

        # Diffusion ends at the row edges, poly.8 end cap and half of poly.2
        need(self.ndiff_bottom >= 0.13 + 0.105 - 1e-9,
             "n diffusion is too near the VSS row edge for poly.8 and poly.2")
        need(self.row_height - self.pdiff_top >= 0.13 + 0.105 - 1e-9,
             "p diffusion is too near the VDD row edge for poly.8 and poly.2")
        need(self.pdiff_top <= self.row_height, "p diffusion runs past the row")
        return found

    def check(self):
        found = self.problems()
        if found:
            raise ValueError(f"template {self.name}: " + "; ".join(found))
        return self


EP12 = Template()


def derive(base=EP12, **changes):
    # A changed copy of a template, for retargets and tests
    return replace(base, **changes)
