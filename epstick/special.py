# Cells with no device chain

from epstick import frame
from epstick.template import EP12


def licon_centres(bottom, top, from_top, template):
    # Licons at the track pitch, packed from the rail side of the allowed range
    reach = template.licon_size / 2 + template.licon_tap_enclosure_end
    centres = []
    y = top - reach if from_top else bottom + reach
    while bottom + reach - 1e-9 <= y <= top - reach + 1e-9:
        centres.append(round(y, 6))
        y += -template.track_pitch if from_top else template.track_pitch
    return sorted(centres)


def draw_tap_column(cell, x, bottom, top, rail_y, template):
    # One tap stripe with licons packed from its rail and li1 to that rail
    half_tap = template.tap_width / 2
    half = template.licon_size / 2
    centres = licon_centres(bottom, top, rail_y > bottom, template)
    if not centres:
        raise ValueError(f"{cell.name}: no licon fits a tap from {bottom} to {top}")

    # The tap fills its whole range, which keeps it above nsd.10b and psd.10b
    frame.box(cell, template, "tap", x - half_tap, bottom, x + half_tap, top)
    for y in centres:
        frame.box(cell, template, "licon", x - half, y - half, x + half, y + half)

    reach = template.li_licon_enclosure_end
    low = min(centres[0] - half - reach, rail_y)
    high = max(centres[-1] + half + reach, rail_y)
    frame.box(cell, template, "li1", x - half, low, x + half, high)


def draw_tap(name="ep12_tap", template=EP12):
    cell, width = frame.new_cell(name, 1, template)
    frame.draw_rails(cell, width, template)
    frame.draw_nwell(cell, width, template)

    # The bands of the neighbours run on through the tap along both rails, and
    # the tap's own psdm and nsdm keep implant_space from the opposite implant
    # of the band, so that no two pieces of one implant meet at a corner
    space = template.implant_space
    psdm = (space, template.nwell_edge - space)
    nsdm = (template.nwell_edge + space, template.row_height - space)
    frame.box(cell, template, "nsdm", 0, 0, width, space)
    frame.box(cell, template, "psdm", 0, psdm[0], width, psdm[1])
    frame.box(cell, template, "nsdm", 0, nsdm[0], width, nsdm[1])
    frame.box(cell, template, "psdm", 0, nsdm[1], width, template.row_height)
    frame.box(cell, template, "hvtp", 0, template.nwell_edge, width, template.row_height)

    # ptap to VSS, ntap to VDD, inside their implants and wells
    x = template.column_x(0)
    enclosure = template.tap_implant_enclosure
    ptap = (psdm[0] + enclosure,
            min(psdm[1] - enclosure, template.nwell_edge - template.ptap_nwell_space))
    ntap = (max(nsdm[0] + enclosure, template.nwell_edge + template.ntap_nwell_enclosure),
            nsdm[1] - enclosure)
    draw_tap_column(cell, x, ptap[0], ptap[1], 0.0, template)
    draw_tap_column(cell, x, ntap[0], ntap[1], template.row_height, template)
    return cell


def draw_fill(name, sites, template=EP12):
    cell, width = frame.new_cell(name, sites, template)
    frame.draw_rails(cell, width, template)
    frame.draw_nwell(cell, width, template)
    frame.draw_implants(cell, width, template)
    frame.label_wells(cell, width, template)
    return cell


def decap_devices(sites, template=EP12):
    # One gate a row, as long as the cell allows with a contact at each end;
    # the widths fill the rows. Returns (n width, p width, gate length).
    width = round(sites * template.site_width, 6)
    end = template.contact_to_gate + template.licon_size + template.licon_diff_enclosure
    length = round(width - template.diff_space - 2 * end, 6)
    if length < template.gate_length:
        raise ValueError(f"a decap of {sites} sites has no room for a gate")
    return template.max_finger_n, template.max_finger_p, length


def draw_decap(name, sites, template=EP12):
    # nfet with its gate on VDD over VSS, pfet with its gate on VSS over VDD
    cell = draw_fill(name, sites, template)
    width = round(sites * template.site_width, 6)
    n_width, p_width, length = decap_devices(sites, template)
    t = template
    end = t.contact_to_gate + t.licon_size + t.licon_diff_enclosure
    edge = t.diff_space / 2
    gate_left, gate_right = edge + end, width - edge - end
    half = t.licon_size / 2
    rows = {"N": (t.ndiff_bottom, t.ndiff_bottom + n_width, "VSS", "VDD"),
            "P": (t.pdiff_top - p_width, t.pdiff_top, "VDD", "VSS")}
    contacts = [edge + t.licon_diff_enclosure + half,
                width - edge - t.licon_diff_enclosure - half]

    for row, (bottom, top, rail, gate_net) in rows.items():
        frame.box(cell, t, "diff", edge, bottom, width - edge, top)

        # Source and drain contacts at both ends, tied to the row's rail
        reach = half + t.licon_diff_enclosure_end
        ys = [y for y in (t.track_y(index) for index in range(t.tracks))
              if y - reach >= bottom - 1e-9 and y + reach <= top + 1e-9]
        low = min(ys) - half - t.li_licon_enclosure_end
        high = max(ys) + half + t.li_licon_enclosure_end
        for x in contacts:
            for y in ys:
                frame.box(cell, t, "licon", x - half, y - half, x + half, y + half)
            frame.box(cell, t, "li1", x - half, 0 if row == "N" else low,
                      x + half, high if row == "N" else t.row_height)

        # Gate, its pad in the channel beside the contact column of the other rail
        track = t.contact_track_n if row == "N" else t.contact_track_p
        pad_half_y = half + t.pad_enclosure_end
        # npc keeps half of npc.2 from the cell edge, for a neighbour's npc
        npc = half + t.npc_enclosure
        inset = 0.27 / 2 + npc
        pad_x = max(contacts[0], inset) if row == "N" else min(contacts[1], width - inset)
        poly_low = bottom - t.poly_past_diff if row == "N" else track - pad_half_y
        poly_high = track + pad_half_y if row == "N" else top + t.poly_past_diff
        frame.box(cell, t, "poly", gate_left, poly_low, gate_right, poly_high)
        pad_half_x = half + t.pad_enclosure_side
        frame.box(cell, t, "poly", min(pad_x - pad_half_x, gate_left), track - pad_half_y,
                  max(pad_x + pad_half_x, gate_right), track + pad_half_y)
        frame.box(cell, t, "licon", pad_x - half, track - half, pad_x + half, track + half)
        frame.box(cell, t, "npc", pad_x - npc, track - npc, pad_x + npc, track + npc)

        # li1 from the pad to the other row's contact column, which runs to the gate's rail
        other_bottom, other_top = (rows["P"][0], rows["P"][1]) if row == "N" else rows["N"][:2]
        other_ys = [y for y in (t.track_y(index) for index in range(t.tracks))
                    if y - reach >= other_bottom - 1e-9 and y + reach <= other_top + 1e-9]
        if row == "N":
            span = (track - half - t.li_licon_enclosure_end, min(other_ys))
        else:
            span = (max(other_ys), track + half + t.li_licon_enclosure_end)
        frame.box(cell, t, "li1", pad_x - half, span[0], pad_x + half, span[1])
    return cell


def diode_size(sites, template=EP12):
    # The n diffusion of the antenna diode fills the n band of the cell: (width, height)
    width = round(sites * template.site_width - template.diff_space, 6)
    return width, template.max_finger_n


def draw_diode(name, sites, template=EP12):
    # n+ diffusion in the substrate under areaid.diode, contacted to li1 for DIODE
    t = template
    cell = draw_fill(name, sites, t)
    diode_width, diode_height = diode_size(sites, t)
    x0, y0 = t.diff_space / 2, t.ndiff_bottom
    x1, y1 = x0 + diode_width, y0 + diode_height
    frame.box(cell, t, "diff", x0, y0, x1, y1)
    frame.box(cell, t, "areaid.diode", x0, y0, x1, y1)

    # Licons in the columns and tracks that fit, li1 over them all
    half = t.licon_size / 2
    reach_x = half + t.licon_diff_enclosure
    reach_y = half + t.licon_diff_enclosure_end
    columns = []
    x = x0 + reach_x
    while x + reach_x <= x1 + 1e-9:
        columns.append(round(x, 6))
        x += t.licon_size + t.licon_space
    rows = [y for y in (t.track_y(index) for index in range(t.tracks))
            if y - reach_y >= y0 - 1e-9 and y + reach_y <= y1 + 1e-9]
    if not columns or not rows:
        raise ValueError(f"{name}: no licon fits the diode")
    for x in columns:
        for y in rows:
            frame.box(cell, t, "licon", x - half, y - half, x + half, y + half)

    # li1 over every licon and over the track crossings beside them, for the pin
    tracks = [t.column_x(index) for index in range(sites)]
    low = min(rows) - half - t.li_licon_enclosure_end
    high = max(rows) + half + t.li_licon_enclosure_end
    left = min(min(columns) - half, min(tracks) - t.pin_square / 2)
    right = max(max(columns) + half, max(tracks) + t.pin_square / 2)
    frame.box(cell, t, "li1", left, low, right, high)
    pin = t.pin_square / 2
    frame.box(cell, t, "li1.pin", tracks[0] - pin, rows[0] - pin, tracks[0] + pin, rows[0] + pin)
    frame.label(cell, t, "li1.label", "DIODE", tracks[0], rows[0])
    return cell


# Special cells by kind: drawing and LEF class
KINDS = {
    "tap": {"draw": lambda name, template: draw_tap(name, template),
            "lef_class": "CORE WELLTAP"},
    "fill_1": {"draw": lambda name, template: draw_fill(name, 1, template),
               "lef_class": "CORE SPACER"},
    "decap_4": {"draw": lambda name, template: draw_decap(name, 4, template),
                "lef_class": "CORE SPACER"},
    "decap_8": {"draw": lambda name, template: draw_decap(name, 8, template),
                "lef_class": "CORE SPACER"},
    "fill_4": {"draw": lambda name, template: draw_fill(name, 4, template),
               "lef_class": "CORE SPACER"},
    "diode_2": {"draw": lambda name, template: draw_diode(name, 2, template),
                "lef_class": "CORE ANTENNACELL",
                "antenna": lambda template: {"DIODE": (0.0, round(
                    diode_size(2, template)[0] * diode_size(2, template)[1], 6))}},
}
