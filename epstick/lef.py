# LEF abstracts from the drawn GDS

import gdstk

from epstick.template import EP12

# Label layer, the layer its shape is drawn on, and the LEF layer name
PIN_LAYERS = {
    "met1.label": ("met1", "met1"),
    "li1.label": ("li1", "li1"),
    "nwell.label": ("nwell", "nwell"),
    "pwell.label": ("pwell.pin", "pwell"),
}
OBS_LAYERS = (("li1", "li1"), ("met1", "met1"))
USES = {"VDD": "POWER", "VPB": "POWER", "VSS": "GROUND", "VNB": "GROUND"}


class LefError(Exception):
    pass


def read_cell(gds_path, name):
    library = gdstk.read_gds(str(gds_path))
    for cell in library.top_level():
        if cell.name == name:
            return cell
    raise LefError(f"{gds_path}: no top cell named {name}")


def merged(cell, template, layer):
    number, datatype = template.layers[layer]
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    return gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype) if shapes else []


def cell_size(cell, template):
    shapes = merged(cell, template, "areaid.standardc")
    if len(shapes) != 1:
        raise LefError(f"{cell.name}: expected one areaid.standardc box, found {len(shapes)}")
    (x0, y0), (x1, y1) = shapes[0].bounding_box()
    if abs(x0) > 1e-9 or abs(y0) > 1e-9:
        raise LefError(f"{cell.name}: the cell boundary must start at the origin")
    return x1, y1


def find_pins(cell, template):
    # Each label names the merged shape under it
    pins = {}
    label_layers = {template.layers[key]: key for key in PIN_LAYERS}
    for text in cell.labels:
        key = label_layers.get((text.layer, text.texttype))
        if key is None:
            continue
        drawn, lef_layer = PIN_LAYERS[key]
        hits = [p for p in merged(cell, template, drawn)
                if gdstk.inside([text.origin], p)[0]]
        if not hits:
            raise LefError(f"{cell.name}: label {text.text} on {key} lies on no {drawn} shape")
        pins.setdefault(text.text, []).extend((lef_layer, p) for p in hits)
    return pins


def shape_line(polygon):
    points = polygon.points
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if len(points) == 4 and abs(polygon.area() - (x1 - x0) * (y1 - y0)) < 1e-9:
        return f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"
    coordinates = " ".join(f"{x:.3f} {y:.3f}" for x, y in points)
    return f"POLYGON {coordinates} ;"


def write_macro(cell, lef_class, ports, antenna=None, template=EP12):
    # ports: (name, direction) in port order; antenna: name -> (gate, diffusion) um2
    antenna = antenna or {}
    port_order = [name for name, _ in ports]
    directions = dict(ports)
    width, height = cell_size(cell, template)
    pins = find_pins(cell, template)
    missing = [name for name in port_order if name not in pins]
    if missing:
        raise LefError(f"{cell.name}: no labelled shape for port {', '.join(missing)}")
    extra = sorted(set(pins) - set(port_order))
    if extra:
        raise LefError(f"{cell.name}: label {', '.join(extra)} names no port")

    lines = [f"MACRO {cell.name}",
             f"  CLASS {lef_class} ;",
             f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {template.site} ;"]

    # Pins in port order
    for name in port_order:
        use = USES.get(name, "SIGNAL")
        lines += [f"  PIN {name}", f"    DIRECTION {directions[name]} ;", f"    USE {use} ;"]
        if name in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        gate, diffusion = antenna.get(name, (0.0, 0.0))
        if gate > 0:
            lines.append(f"    ANTENNAGATEAREA {gate:.6f} ;")
        if diffusion > 0:
            lines.append(f"    ANTENNADIFFAREA {diffusion:.6f} ;")
        lines.append("    PORT")
        for lef_layer in sorted({layer for layer, _ in pins[name]}):
            lines.append(f"      LAYER {lef_layer} ;")
            for layer, polygon in pins[name]:
                if layer == lef_layer:
                    lines.append(f"        {shape_line(polygon)}")
        lines += ["    END", f"  END {name}"]

    # Metal that is no pin
    obstructions = []
    for drawn, lef_layer in OBS_LAYERS:
        taken = [p for name in pins for layer, p in pins[name] if layer == lef_layer]
        rest = gdstk.boolean(merged(cell, template, drawn), taken, "not")
        if rest:
            obstructions.append(f"      LAYER {lef_layer} ;")
            obstructions += [f"        {shape_line(p)}" for p in rest]
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]

    lines.append(f"END {cell.name}")
    return "\n".join(lines)


def write_lef(cell, lef_class, ports, antenna=None, template=EP12):
    header = ["# written by epstick.lef", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;',
              'DIVIDERCHAR "/" ;']
    body = write_macro(cell, lef_class, ports, antenna, template)
    return "\n".join(header + [body, "END LIBRARY", ""])
