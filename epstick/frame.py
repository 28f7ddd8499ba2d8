# Row frame shared by every cell

import gdstk

from epstick.template import EP12


def box(cell, template, layer, x0, y0, x1, y1):
    number, datatype = template.layers[layer]
    snap = template.snap
    rect = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                           layer=number, datatype=datatype)
    cell.add(rect)
    return rect


def label(cell, template, layer, text, x, y):
    number, texttype = template.layers[layer]
    cell.add(gdstk.Label(text, (template.snap(x), template.snap(y)),
                         layer=number, texttype=texttype))


def new_cell(name, sites, template=EP12):
    if sites < 1:
        raise ValueError(f"{name}: a cell needs at least one site, got {sites}")
    cell = gdstk.Cell(name)
    width = round(sites * template.site_width, 6)
    box(cell, template, "areaid.standardc", 0, 0, width, template.row_height)
    return cell, width


def draw_rails(cell, width, template=EP12):
    # met1 rail over an li1 rail, one mcon in every column
    half = template.rail_width / 2
    half_li = template.rail_li_width / 2
    half_mcon = template.mcon_size / 2
    columns = round(width / template.column_pitch)

    for net, y in (("VSS", 0.0), ("VDD", template.row_height)):
        box(cell, template, "met1", 0, y - half, width, y + half)
        box(cell, template, "met1.pin", 0, y - half, width, y + half)
        box(cell, template, "li1", 0, y - half_li, width, y + half_li)
        for column in range(columns):
            x = template.column_x(column)
            box(cell, template, "mcon", x - half_mcon, y - half_mcon,
                x + half_mcon, y + half_mcon)
        label(cell, template, "met1.label", net, width / 2, y)


def draw_nwell(cell, width, template=EP12):
    # nwell from the fixed edge to past the top and both sides
    over = template.nwell_overhang
    box(cell, template, "nwell", -over, template.nwell_edge,
        width + over, template.row_height + over)


def draw_implants(cell, width, template=EP12):
    # nsdm below and psdm above the nwell edge, and hvtp over the p half, to
    # the cell edges. Every row cell but the tap draws them, so the bands run
    # on through fillers and no two cells of the same implant meet at a corner.
    box(cell, template, "nsdm", 0, 0, width, template.nwell_edge)
    box(cell, template, "psdm", 0, template.nwell_edge, width, template.row_height)
    box(cell, template, "hvtp", 0, template.nwell_edge, width, template.row_height)


def label_wells(cell, width, template=EP12):
    # VPB on the nwell, VNB on the substrate, as pins of the cell
    x = width / 2
    over = template.nwell_overhang
    pin = template.pin_square / 2
    y_well = (template.nwell_edge + template.row_height + over) / 2
    box(cell, template, "nwell.pin", x - pin, y_well - pin, x + pin, y_well + pin)
    label(cell, template, "nwell.label", "VPB", x, y_well)

    y_sub = template.nwell_edge / 2
    box(cell, template, "pwell.pin", x - pin, y_sub - pin, x + pin, y_sub + pin)
    label(cell, template, "pwell.label", "VNB", x, y_sub)
