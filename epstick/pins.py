# Pin access: every signal pin holds a track crossing with a pin square of li1,
# with room for a met1 pad clear of the cell's own met1

import re
import sys
from pathlib import Path

import gdstk

from epstick.route import PIN_PAD

# met1 under a via1 (0.15) on a horizontal met1 pin: 0.085 enclosure at both
# ends along the wire and 0.055 at both sides (via.5a and via.4a)
VIA1_LANDING = (0.32, 0.26)
from epstick.template import EP12

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "epstick:pins:"


class PinError(Exception):
    pass


def read_pin_layers(text, where="LEF"):
    # Signal pins and their shapes by layer (li1 and met1), from one macro
    pins, current, layer = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            current, layer = words[1], None
            pins[current] = {"use": None, "li1": [], "met1": []}
        elif current is None:
            continue
        elif words[0] == "USE":
            pins[current]["use"] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            try:
                values = [float(word) for word in words[1:]]
            except ValueError as error:
                raise PinError(f"{where}:{number}: cannot read {line.strip()!r}") from error
            if words[0] == "RECT" and len(values) != 4 or len(values) % 2 or len(values) < 4:
                raise PinError(f"{where}:{number}: cannot read {line.strip()!r}")
            if layer in ("li1", "met1"):
                if words[0] == "RECT":
                    shape = gdstk.rectangle(values[:2], values[2:])
                else:
                    shape = gdstk.Polygon(list(zip(values[::2], values[1::2])))
                pins[current][layer].append(shape)
        elif words[0] == "END" and len(words) > 1 and words[1] == current:
            current = None
    return {name: pin for name, pin in pins.items() if pin["use"] == "SIGNAL"}


def read_pins(text, where="LEF"):
    # Signal pins and their li1 shapes
    return {name: pin["li1"] for name, pin in read_pin_layers(text, where).items()}


def read_met1_pins(text, where="LEF"):
    # met1 shapes of each signal pin, for pins that have any
    return {name: pin["met1"] for name, pin in read_pin_layers(text, where).items()
            if pin["met1"]}


def read_obstructions(text, where="LEF", exact=False):
    # met1 rectangles of the OBS section, as (x0, y0, x1, y1), or with exact
    # the shapes themselves as gdstk polygons
    found, inside, layer = [], False, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "OBS":
            inside, layer = True, None
        elif inside and words[0] == "END":
            inside = False
        elif inside and words[0] == "LAYER":
            layer = words[1]
        elif inside and words[0] in ("RECT", "POLYGON") and layer == "met1":
            try:
                values = [float(word) for word in words[1:]]
            except ValueError as error:
                raise PinError(f"{where}:{number}: cannot read {line.strip()!r}") from error
            if len(values) < 4 or len(values) % 2 or words[0] == "RECT" and len(values) != 4:
                raise PinError(f"{where}:{number}: cannot read {line.strip()!r}")
            xs, ys = values[::2], values[1::2]
            if not exact:
                found.append((min(xs), min(ys), max(xs), max(ys)))
            elif words[0] == "RECT":
                found.append(gdstk.rectangle(values[:2], values[2:]))
            else:
                found.append(gdstk.Polygon(list(zip(xs, ys))))
    return found


def reachable(obstructions, x, y, template=EP12):
    # The block's router needs a met1 pad of PIN_PAD at the crossing, met1.2 clear of OBS
    half = PIN_PAD / 2
    for x0, y0, x1, y1 in obstructions:
        dx = max(x0 - (x + half), (x - half) - x1, 0.0)
        dy = max(y0 - (y + half), (y - half) - y1, 0.0)
        if (dx * dx + dy * dy) ** 0.5 < template.met1_space - 1e-6:
            return False
    return True


def via1_room(shapes, met1, x, y, template=EP12):
    # A via1 on a met1 pin at (x, y): the pin's met1 holds the point, and the
    # via1's met1 landing of VIA1_LANDING there keeps met1.2 from every OBS
    # shape (gdstk polygons), measured on the shapes themselves
    half_x, half_y = VIA1_LANDING[0] / 2, VIA1_LANDING[1] / 2
    if not any(gdstk.inside([(x, y)], shape)[0] for shape in met1):
        return False
    landing = gdstk.rectangle((x - half_x, y - half_y), (x + half_x, y + half_y))
    # Round corners at 720 points a circle stand within 2e-6 um of the true arc
    keep = gdstk.offset(landing, template.met1_space - 1e-6, join="round", tolerance=720)
    return not gdstk.boolean(keep, shapes, "and")


def crossings(width, template=EP12):
    columns = [template.column_x(index) for index in range(int(width / template.column_pitch) + 1)]
    return [(x, y) for y in template.signal_tracks for x in columns if x < width]


def holds_square(shapes, x, y, template=EP12):
    half = template.pin_square / 2
    square = gdstk.rectangle((x - half, y - half), (x + half, y + half))
    rest = gdstk.boolean(square, shapes, "not")
    return sum(polygon.area() for polygon in rest) < 1e-9


def check(text, template=EP12, where="LEF"):
    # Problems, one line each; an empty list means every signal pin is reachable
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not size:
        raise PinError(f"{where}: no SIZE")
    width = float(size.group(1))
    obstructions = read_obstructions(text, where)
    obstruction_shapes = read_obstructions(text, where, exact=True)
    met1_pins = read_met1_pins(text, where)
    problems = []
    for name, shapes in read_pins(text, where).items():
        held = [(x, y) for x, y in crossings(width, template)
                if shapes and holds_square(shapes, x, y, template)]
        if not shapes:
            problems.append(f"{where}: pin {name} has no li1 shape")
        elif not held:
            problems.append(f"{where}: pin {name} holds no track crossing with a "
                            f"{template.pin_square} um square of li1")
        elif any(reachable(obstructions, x, y, template) for x, y in held):
            continue
        elif name in met1_pins:
            # The pin's met1 must leave room for a via1 at a track crossing
            if not any(via1_room(obstruction_shapes, met1_pins[name], x, y, template)
                       for x, y in crossings(width, template)):
                problems.append(f"{where}: pin {name} has no track crossing with room for a "
                                f"{PIN_PAD} um met1 pad on li1, nor for a via1 on its met1")
        else:
            problems.append(f"{where}: pin {name} has no track crossing with room for a "
                            f"{PIN_PAD} um met1 pad clear of the cell's met1")
    return problems


def listed_cells(pending=ROOT / "signoff" / "pending"):
    # Cells of the pending rows epstick:pins:CELL
    cells = set()
    for line in Path(pending).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(PREFIX):
            cells.add(words[0][len(PREFIX):])
    return cells


def main(argv=None, pending=ROOT / "signoff" / "pending"):
    # A listed cell's problems are printed as misses; a listed cell with none fails
    problems, misses, count, clean = [], [], 0, set()
    try:
        listed = listed_cells(pending)
    except OSError as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    for path in argv if argv is not None else sys.argv[1:]:
        count += 1
        cell = Path(path).stem
        try:
            found = check(Path(path).read_text(), where=str(path))
        except (OSError, UnicodeDecodeError, PinError) as error:
            print(f"pins: {error}", file=sys.stderr)
            return 1
        (misses if cell in listed else problems).extend(found)
        if cell in listed and not found:
            clean.add(cell)
    for problem in problems:
        print(problem)
    for miss in misses:
        print(f"listed miss: {miss}")
    for cell in sorted(clean):
        problems.append(cell)
        print(f"nothing fails under the pending row {PREFIX}{cell}: remove it")
    print(f"pins: {count} LEF files, {len(problems)} problems, {len(misses)} listed misses")
    return 1 if problems or not count else 0


if __name__ == "__main__":
    sys.exit(main())
