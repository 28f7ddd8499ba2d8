# Reading Liberty files

import re
from dataclasses import dataclass

# Specify delays and datasheet figures are read at this table point, the third
# slew (53 ps) and the third load (3.6 fF), near a fanout of one
SPECIFY_POINT = (2, 2)


PIN = re.compile(r"(?<!\w)pin\s*\(\s*\"(\w+)\"\s*\)")


class LibertyError(Exception):
    pass


def closing(text, opening, where):
    # Index of the brace that closes the one at opening
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index
    raise LibertyError(f"{where} is never closed")


def block(text, head, where):
    # The body of the first group that starts with head, braces matched
    start = text.find(head)
    if start < 0:
        raise LibertyError(f"{where}: no {head.strip()}")
    opening = text.find("{", start)
    if opening < 0:
        raise LibertyError(f"{where}: {head.strip()} has no body")
    return text[opening + 1:closing(text, opening, f"{where}: {head.strip()}")]


def groups(text, name, where):
    # Bodies of every unnamed group called name, at any spacing, outer groups only
    head = re.compile(rf"(?<!\w){name}\s*\(\s*\)\s*\{{")
    found, position = [], 0
    while True:
        match = head.search(text, position)
        if not match:
            break
        end = closing(text, match.end() - 1, f"{where}: a {name} group")
        found.append(text[match.end():end])
        position = end + 1

    # Fail on a head the pattern above skipped, such as one with no brace
    heads = len(re.findall(rf"(?<!\w){name}\s*\(", text))
    if heads != len(found):
        raise LibertyError(f"{where}: {heads} {name} heads but {len(found)} readable groups")
    return found


TEST_CELL = re.compile(r"(?<!\w)test_cell\s*\(\s*\)\s*\{")


def without_test_cell(body, where):
    # Drop test_cell groups, whose pins and ff repeat the cell's own
    for match in reversed(list(TEST_CELL.finditer(body))):
        end = closing(body, match.end() - 1, f"{where}: test_cell")
        body = body[:match.start()] + body[end + 1:]
    return body


def cell_body(text, cell):
    return without_test_cell(block(text, f"cell (\"{cell}\")", cell), cell)


def table_value(body, name, point, where):
    match = re.search(rf"{name}\s*\(\s*\"[^\"]*\"\s*\)\s*{{(.*?)}}", body, re.S)
    if not match:
        raise LibertyError(f"{where}: no {name} table")
    values = re.search(r"values\s*\((.*?)\)\s*;", match.group(1), re.S)
    if not values:
        raise LibertyError(f"{where}: the {name} table has no values")
    rows = re.findall(r"\"([^\"]*)\"", values.group(1))
    try:
        table = [[float(value) for value in row.split(",")] for row in rows]
        return table[point[0]][point[1]]
    except (ValueError, IndexError) as error:
        raise LibertyError(f"{where}: cannot read the {name} table") from error


def delays(text, cell, point=SPECIFY_POINT):
    # (pin, output) -> (rise, fall) in ns
    body = cell_body(text, cell)
    found = {}
    for pin_body, output in ((block(body[match.start():], match.group(0), cell), match.group(1))
                             for match in PIN.finditer(body)):
        for timing in groups(pin_body, "timing", f"{cell} pin {output}"):
            related = re.search(r"related_pin\s*:\s*\"(\w+)\"", timing)
            if not related:
                raise LibertyError(f"{cell}: a timing group of {output} has no related_pin")
            where = f"{cell} {related.group(1)} to {output}"
            found[(related.group(1), output)] = (table_value(timing, "cell_rise", point, where),
                                                 table_value(timing, "cell_fall", point, where))
    return found


def cell_pins(text, cell):
    # (pin, direction, function or None) of a cell's signal pins, in file order
    body = cell_body(text, cell)
    pins = []
    for match in PIN.finditer(body):
        pin_body = block(body[match.start():], match.group(0), cell)
        direction = re.search(r"direction\s*:\s*\"?(\w+)\"?", pin_body)
        function = re.search(r"function\s*:\s*\"([^\"]*)\"", pin_body)
        if not direction:
            raise LibertyError(f"{cell}: pin {match.group(1)} has no direction")
        pins.append((match.group(1), direction.group(1),
                     function.group(1) if function else None))
    return pins


def number(text, cell, name):
    # A simple attribute of a cell, such as area or cell_leakage_power
    body = cell_body(text, cell)
    match = re.search(rf"(?<!\w){name}\s*:\s*([-\d.eE+]+)", body)
    if not match:
        raise LibertyError(f"{cell}: no {name}")
    return float(match.group(1))


def pin_number(text, cell, pin, name):
    body = cell_body(text, cell)
    match = next((match for match in PIN.finditer(body) if match.group(1) == pin), None)
    if not match:
        raise LibertyError(f"{cell}: no pin {pin}")
    pin_body = block(body[match.start():], match.group(0), cell)
    value = re.search(rf"(?<!\w){name}\s*:\s*([-\d.eE+]+)", pin_body)
    if not value:
        raise LibertyError(f"{cell}: pin {pin} has no {name}")
    return float(value.group(1))


@dataclass(frozen=True)
class Timing:
    pin: str
    related: str
    kind: str
    sense: str
    tables: dict


def attribute(body, name):
    match = re.search(rf"(?<!\w){name}\s*:\s*\"?([\w.+-]+)\"?\s*;", body)
    return match.group(1) if match else None


def table_rows(body, name, where):
    # Every row of a values table, one row for a one-index table
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not values:
        raise LibertyError(f"{where}: the {name} table has no values")
    rows = re.findall(r"\"([^\"]*)\"", values.group(1))
    try:
        table = [[float(value) for value in row.split(",")] for row in rows]
    except ValueError as error:
        raise LibertyError(f"{where}: cannot read the {name} table") from error
    if not table or any(len(row) != len(table[0]) for row in table):
        raise LibertyError(f"{where}: the {name} table is not rectangular")
    return table


def timing_groups(text, cell):
    # Every timing group of a cell's output and input pins, with its tables
    body = cell_body(text, cell)
    found = []
    for match in PIN.finditer(body):
        pin = match.group(1)
        pin_body = block(body[match.start():], match.group(0), cell)
        for timing in groups(pin_body, "timing", f"{cell} pin {pin}"):
            related = attribute(timing, "related_pin")
            if not related:
                raise LibertyError(f"{cell}: a timing group of {pin} has no related_pin")
            where = f"{cell} {related} to {pin}"
            tables = {}
            for head in re.finditer(r"(\w+)\s*\(\s*\"[^\"]*\"\s*\)\s*\{", timing):
                end = closing(timing, head.end() - 1, f"{where}: {head.group(1)}")
                tables[head.group(1)] = table_rows(timing[head.end():end], head.group(1), where)
            if not tables:
                raise LibertyError(f"{where}: the timing group has no table")
            found.append(Timing(pin, related, attribute(timing, "timing_type") or "combinational",
                                attribute(timing, "timing_sense") or "", tables))
    return found
