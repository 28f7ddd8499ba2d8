# Pin access: every signal pin holds a track crossing with a pin square of li1

import re
import sys
from pathlib import Path

import gdstk

from epstick.template import EP12


class PinError(Exception):
    pass


def read_pins(text, where="LEF"):
    # Signal pins and their li1 shapes, from one macro
    pins, current, use, layer = {}, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            current, use, layer = words[1], None, None
            pins[current] = {"use": None, "shapes": []}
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
            if layer == "li1":
                if words[0] == "RECT":
                    shape = gdstk.rectangle(values[:2], values[2:])
                else:
                    shape = gdstk.Polygon(list(zip(values[::2], values[1::2])))
                pins[current]["shapes"].append(shape)
        elif words[0] == "END" and len(words) > 1 and words[1] == current:
            current = None
    return {name: pin["shapes"] for name, pin in pins.items() if pin["use"] == "SIGNAL"}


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
    problems = []
    for name, shapes in read_pins(text, where).items():
        if not shapes:
            problems.append(f"{where}: pin {name} has no li1 shape")
        elif not any(holds_square(shapes, x, y, template) for x, y in crossings(width, template)):
            problems.append(f"{where}: pin {name} holds no track crossing with a "
                            f"{template.pin_square} um square of li1")
    return problems


def main(argv=None):
    problems, count = [], 0
    for path in argv if argv is not None else sys.argv[1:]:
        count += 1
        try:
            problems += check(Path(path).read_text(), where=str(path))
        except (OSError, UnicodeDecodeError, PinError) as error:
            print(f"pins: {error}", file=sys.stderr)
            return 1
    for problem in problems:
        print(problem)
    print(f"pins: {count} LEF files, {len(problems)} problems")
    return 1 if problems or not count else 0


if __name__ == "__main__":
    sys.exit(main())
