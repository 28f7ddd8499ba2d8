# Cells with no device chain

from epstick import frame
from epstick.template import EP12


def contact_tracks(bottom, top, template):
    # Tracks whose licon fits between bottom and top with the tap's end enclosure
    half = template.licon_size / 2
    edge = template.licon_tap_enclosure_end
    tracks = []
    for index in range(template.tracks):
        y = template.track_y(index)
        if y - half - edge >= bottom - 1e-9 and y + half + edge <= top + 1e-9:
            tracks.append(y)
    return tracks


def draw_tap_column(cell, x, bottom, top, rail_y, template):
    # One tap stripe with licons on the free tracks and li1 to its rail
    half_tap = template.tap_width / 2
    half = template.licon_size / 2
    tracks = contact_tracks(bottom, top, template)
    if not tracks:
        raise ValueError(f"{cell.name}: no licon fits a tap from {bottom} to {top}")

    frame.box(cell, template, "tap", x - half_tap, bottom, x + half_tap, top)
    for y in tracks:
        frame.box(cell, template, "licon", x - half, y - half, x + half, y + half)

    reach = template.li_licon_enclosure_end
    low = min(tracks[0] - half - reach, rail_y)
    high = max(tracks[-1] + half + reach, rail_y)
    frame.box(cell, template, "li1", x - half, low, x + half, high)


def draw_tap(name="ep12_tap", template=EP12):
    cell, width = frame.new_cell(name, 1, template)
    frame.draw_rails(cell, width, template)
    frame.draw_nwell(cell, width, template)

    # ptap to VSS under psdm, ntap to VDD under nsdm, both clear of the implant edge
    psdm_top = template.nwell_edge - template.implant_space
    nsdm_bottom = template.nwell_edge + template.implant_space
    frame.box(cell, template, "psdm", 0, 0, width, psdm_top)
    frame.box(cell, template, "nsdm", 0, nsdm_bottom, width, template.row_height)
    frame.box(cell, template, "hvtp", 0, template.nwell_edge, width, template.row_height)
    x = template.column_x(0)
    ptap_top = min(template.ndiff_top, template.nwell_edge - template.ptap_nwell_space,
                   psdm_top - template.tap_implant_enclosure)
    ntap_bottom = max(template.pdiff_bottom,
                      template.nwell_edge + template.ntap_nwell_enclosure,
                      nsdm_bottom + template.tap_implant_enclosure)
    draw_tap_column(cell, x, template.ndiff_bottom, ptap_top, 0.0, template)
    draw_tap_column(cell, x, ntap_bottom, template.pdiff_top,
                    template.row_height, template)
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
