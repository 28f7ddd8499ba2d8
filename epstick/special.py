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


# Special cells by kind: drawing and LEF class
KINDS = {
    "tap": {"draw": lambda name, template: draw_tap(name, template),
            "lef_class": "CORE WELLTAP"},
    "fill_1": {"draw": lambda name, template: draw_fill(name, 1, template),
               "lef_class": "CORE SPACER"},
}
