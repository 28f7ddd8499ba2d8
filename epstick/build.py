# Build every cell and view under build/

import argparse
import contextlib
import importlib.util
import itertools
import sys
import time
import traceback
from pathlib import Path

import gdstk
import hdl21 as h

from epstick import devices, fold, layout, lef, magview, netlist, order, platform, special, sticks
from epstick.route import RouteError
from epstick.template import EP12

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = Path(__file__).resolve().parent
SUPPLY_ORDER = ("VDD", "VSS", "VPB", "VNB")
LI1_ATTEMPTS = 64             # layouts tried on li1 alone
MOST_ATTEMPTS = 128           # layouts tried in all, met1 allowed after the li1 ones

# The stage a module of the package stands for in a cell's error
MODULE_STAGES = {
    "netlist": "netlist",
    "devices": "devices",
    "fold": "fold",
    "order": "order",
    "sticks": "sticks",
    "layout": "layout",
    "route": "route",
    "special": "layout",
    "lef": "lef",
    "magview": "magic view",
}


class BuildError(Exception):
    pass


class CellError(BuildError):
    def __init__(self, cell, stage, detail):
        super().__init__(f"{cell}: {stage}: {detail}")
        self.cell = cell
        self.stage = stage


# Errors that say what is wrong; any other is a crash and keeps its traceback
KNOWN_ERRORS = (BuildError, lef.LefError, magview.MagicError, netlist.NetlistError,
                platform.PlatformError, devices.DeviceError, fold.FoldError, order.OrderError,
                layout.LayoutError, RouteError, sticks.SticksError, ValueError)


class CellSource:
    # Accept Liberty's ff keys, and its values for clear and preset both asserted
    FLIPFLOP_KEYS = ("next_state", "clocked_on", "clear", "preset", "clear_preset_var1",
                     "clear_preset_var2")
    CLEAR_PRESET_VALUES = ("L", "H", "N", "T", "X")

    def __init__(self, path):
        self.path = Path(path)
        self.name = self.path.stem
        spec = importlib.util.spec_from_file_location(f"epstick_cell_{self.name}", self.path)
        module = importlib.util.module_from_spec(spec)
        try:
            spec.loader.exec_module(module)
        except Exception as error:
            raise BuildError(f"{self.path}: {error}") from error
        self.module = getattr(module, self.name, None)
        if not isinstance(self.module, h.Module):
            raise BuildError(f"{self.path}: defines no Hdl21 module named {self.name}")
        self.layout = getattr(module, "LAYOUT", None)
        if self.layout != "logic" and self.layout not in special.KINDS:
            raise BuildError(f"{self.path}: unknown LAYOUT {self.layout!r}")
        self.function = getattr(module, "FUNCTION", None) or {}
        self.ports = list(self.module.ports)
        self.directions = {name: port.direction.name for name, port in self.module.ports.items()}
        self.check_port_order()
        missing = [name for name in self.ports
                   if self.directions[name] == "OUTPUT" and name not in self.function]
        if missing:
            raise BuildError(f"{self.name}: FUNCTION gives no function for {', '.join(missing)}")
        flipflop = getattr(module, "FLIPFLOP", None)
        self.flipflop = {} if flipflop is None else flipflop
        if flipflop is not None:
            self.check_flipflop()

    def check_flipflop(self):
        from epstick import logic

        flipflop = self.flipflop
        if not isinstance(flipflop, dict) or not all(
                isinstance(key, str) and isinstance(value, str) for key, value in flipflop.items()):
            raise BuildError(f"{self.name}: FLIPFLOP must map Liberty ff keys to strings")

        # Check the keys of the ff group
        unknown = [key for key in flipflop if key not in self.FLIPFLOP_KEYS]
        if unknown:
            raise BuildError(f"{self.name}: FLIPFLOP has {', '.join(unknown)}, which Liberty's "
                             f"ff group does not allow")
        missing = [key for key in ("next_state", "clocked_on") if key not in flipflop]
        if missing:
            raise BuildError(f"{self.name}: FLIPFLOP gives no {' and no '.join(missing)}")

        # Check the values while clear and preset are both asserted
        for key in ("clear_preset_var1", "clear_preset_var2"):
            if key not in flipflop:
                continue
            if flipflop[key] not in self.CLEAR_PRESET_VALUES:
                raise BuildError(f"{self.name}: FLIPFLOP {key} is {flipflop[key]!r}, not one of "
                                 f"{' '.join(self.CLEAR_PRESET_VALUES)}")
            if "clear" not in flipflop or "preset" not in flipflop:
                raise BuildError(f"{self.name}: FLIPFLOP {key} needs both clear and preset")

        # Check that the ff reads inputs and the outputs read its two states
        inputs = {name for name in self.ports if self.directions[name] == "INPUT"}
        reads = [(f"FLIPFLOP {key}", flipflop[key], inputs)
                 for key in ("next_state", "clocked_on", "clear", "preset") if key in flipflop]
        reads += [(f"FUNCTION of {output}", text, {"IQ", "IQN"})
                  for output, text in self.function.items()]
        for where, text, allowed in reads:
            try:
                pins = logic.pins(logic.parse(text))
            except logic.FunctionError as error:
                raise BuildError(f"{self.name}: {where}: {error}") from error
            if not pins <= allowed:
                raise BuildError(f"{self.name}: {where} reads {', '.join(sorted(pins - allowed))}, "
                                 f"where only {', '.join(sorted(allowed))} may be read")

    def check_port_order(self):
        # Inputs, outputs, then the supplies in their fixed order
        supplies = [name for name in self.ports if name in SUPPLY_ORDER]
        expected = [name for name in SUPPLY_ORDER if name in supplies]
        signals = self.ports[:len(self.ports) - len(supplies)]
        ranks = [0 if self.directions[name] == "INPUT" else 1 for name in signals]
        if (supplies != expected or any(name in SUPPLY_ORDER for name in signals)
                or ranks != sorted(ranks)):
            raise BuildError(f"{self.name}: ports {' '.join(self.ports)} are not in the order "
                             f"inputs, outputs, {', '.join(SUPPLY_ORDER)}")


def cell_names(cells_dir, names=None):
    # Every cell in the folder, or the named ones in the order given
    known = sorted(path.stem for path in Path(cells_dir).glob("ep12_*.py"))
    if names is None:
        if not known:
            raise BuildError(f"no cell sources in {cells_dir}")
        return known
    names = list(dict.fromkeys(names))
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BuildError(f"no source for {', '.join(unknown)} in {cells_dir}")
    if not names:
        raise BuildError("no cell is named")
    return names


def find_cells(cells_dir, names=None):
    return [CellSource(Path(cells_dir) / f"{name}.py") for name in cell_names(cells_dir, names)]


def stage_of(error, default):
    # The innermost frame in a stage module of the package names the stage
    for frame in reversed(traceback.extract_tb(error.__traceback__)):
        path = Path(frame.filename)
        if path.parent == PACKAGE and path.stem in MODULE_STAGES:
            return MODULE_STAGES[path.stem]
    return default


@contextlib.contextmanager
def stage(cell, default):
    try:
        yield
    except CellError:
        raise
    except Exception as error:
        detail = str(error) if isinstance(error, KNOWN_ERRORS) else f"{type(error).__name__}: {error}"
        detail = detail.removeprefix(f"{cell}: ")
        raise CellError(cell, stage_of(error, default), detail) from error


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


LADDER = ((("li1",), LI1_ATTEMPTS), (("li1", "met1"), MOST_ATTEMPTS))


def ladder_variants(layers):
    # Each layout as (sparse, contact last, phase, directed, corridors,
    # negotiated). With met1 it is tried with li1 first net by net, then with
    # li1 kept to the columns where it can, then with every net routed at once
    # by negotiation, and last with the rows joined straight through the
    # channel at shared slots and row ends (1), then at the breaks as well (2)
    variants = [(sparse, last, phase, directed, 0, False)
                for directed in ((False, True) if "met1" in layers else (False,))
                for sparse, last, phase in itertools.product((False, True), repeat=3)]
    if "met1" in layers:
        variants += [(False, False, False, True, corridors, True) for corridors in range(3)]
    return variants


def draw_logic(source, template):
    # The first order and variant whose layout routes with room for the block
    # router's via at every pin: on li1 alone first, then with met1 where li1
    # fails, within one count of routing attempts. Where none within the count
    # leaves every pin that room, the first layout that routed is taken.
    fingers = fold.fold_all(devices.read_devices(source.module, template), template, source.name)
    found = order.search(source.name, fingers)
    print(f"{source.name}: order: {found.breaks} breaks "
          f"({'the least' if found.proved else 'least not proved'}), {found.expanded} states, "
          f"{len(found.candidates)} orders", flush=True)
    cache = []
    orders = itertools.chain(found, order.fallbacks(source.name, fingers, found))
    first_error, first_bound, attempts, skipped = {}, {}, 0, 0
    blocked = None
    for layers, limit in LADDER:
        variants = ladder_variants(layers)
        index = 0
        while attempts < limit:
            if index == len(cache):
                candidate = next(orders, None)
                if candidate is None:
                    break
                text = sticks.write(candidate.sticks)
                cache.append((candidate, text, sticks.read(text, f"{source.name}.stk")))
            candidate, text, diagram = cache[index]
            index += 1
            for sparse, contact_last, phase, directed, corridors, negotiated in \
                    variants[:limit - attempts]:
                attempts += 1
                try:
                    drawn = layout.draw(source.name, diagram, candidate.columns, source.ports,
                                        int(phase), template, contact_last, sparse, layers,
                                        directed, corridors, negotiated)
                except layout.ChannelBound as error:
                    first_bound.setdefault(layers, error)
                    skipped += 1
                    continue
                except RouteError as error:
                    first_error.setdefault(layers, error)
                    continue
                drawn.attempts = attempts
                drawn.skipped = skipped
                drawn.search = found
                drawn.variant = {"layers": layers, "directed": directed,
                                 "corridors": corridors, "negotiated": negotiated}
                cut_off = ", ".join(drawn.blocked)
                print(f"{source.name}: routed at attempt {attempts} on {' and '.join(layers)}"
                      f"{', negotiated' if negotiated else ''}"
                      f"{', through the channel' if corridors else ''}"
                      f"{' at the breaks too' if corridors > 1 else ''}"
                      f"{f', {skipped} skipped by a routing bound' if skipped else ''}"
                      f"{f'; no room for a via at {cut_off}' if cut_off else ''}",
                      flush=True)
                if not drawn.blocked:
                    return drawn, text
                blocked = blocked or (drawn, text)
            if len(cache) % 4 == 0:
                print(f"{source.name}: {attempts} routing attempts on {len(cache)} orders",
                      flush=True)
    if blocked is not None:
        drawn, text = blocked
        print(f"{source.name}: no layout within {attempts} attempts leaves every pin room for "
              f"a via; taking attempt {drawn.attempts}, whose pins {', '.join(drawn.blocked)} "
              f"carry any met1 of their nets as pin geometry too", flush=True)
        return drawn, text
    # A router's own error names the net that failed; a bound's, the nets at one place
    error = (first_error.get(("li1", "met1")) or first_bound.get(("li1", "met1"))
             or first_error.get(("li1",)) or first_bound.get(("li1",)))
    raise BuildError(f"{error} ({attempts} routing attempts: {LI1_ATTEMPTS} on li1, the rest "
                     f"on li1 and met1; {skipped} skipped by a routing bound)")


def build_cell(source, out, stop, template):
    # Every view in memory first, so a cell that fails leaves none behind
    name = source.name
    with stage(name, "netlist"):
        views = {out / "spice" / f"{name}.spice": netlist.write(source.module)}
    if source.layout == "logic":
        with stage(name, "route"):
            drawn, text = draw_logic(source, template)
        views[out / "sticks" / f"{name}.stk"] = text
        cell, lef_class = drawn.cell, "CORE"
        antenna = {port: (drawn.gate_area.get(port, 0.0), drawn.diff_area.get(port, 0.0))
                   for port in source.ports if port not in SUPPLY_ORDER}
    else:
        kind = special.KINDS[source.layout]
        with stage(name, "layout"):
            cell, lef_class = kind["draw"](name, template), kind["lef_class"]
            antenna = kind["antenna"](template) if "antenna" in kind else {}

    pins = [(port, source.directions[port]) for port in source.ports]
    with stage(name, "lef"):
        views[out / "lef" / f"{name}.lef"] = lef.write_lef(cell, lef_class, pins, antenna,
                                                          template)

    with stage(name, "write"):
        library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
        library.add(cell)
        gds_path = out / "gds" / f"{name}.gds"
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(gds_path))
        for path, text in views.items():
            write(path, text)
    with stage(name, "magic view"):
        magview.gds_to_mag(gds_path, name, out / "mag" / f"{name}.mag")
    return drawn if source.layout == "logic" else None


def write_platform_files(out, template=EP12):
    # Site LEF and track files of the row, shared by every cell
    out = Path(out)
    template.check()
    paths = platform.write_platform(out / "platform" / template.name, template)
    paths.append(write(out / "lef" / f"{template.name}_site.lef", platform.site_lef(template)))
    print(f"platform: {' '.join(str(path.relative_to(out)) for path in paths)}", flush=True)
    return paths


def build(out, stop="all", names=None, template=EP12, cells_dir=ROOT / "cells"):
    # The whole library with its platform, or the named cells alone
    out = Path(out)
    template.check()
    selected = cell_names(cells_dir, names)
    started = time.monotonic()
    if names is None:
        write_platform_files(out, template)
    for index, name in enumerate(selected, 1):
        with stage(name, "source"):
            source = CellSource(Path(cells_dir) / f"{name}.py")
        build_cell(source, out, stop, template)
        print(f"[{index}/{len(selected)}] {name} built to {stop}", flush=True)
    count = f"{len(selected)} cell{'' if len(selected) == 1 else 's'}"
    print(f"{count} in {time.monotonic() - started:.1f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick")
    parser.add_argument("--to", choices=("layout", "all"), default="all")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--sources", default=str(ROOT / "cells"),
                        help="folder of the cell sources")
    parser.add_argument("--platform", action="store_true",
                        help="write the platform files and the site LEF, and no cell")
    parser.add_argument("cells", nargs="*",
                        help="cells to build, without the platform (default: every cell "
                             "and the platform)")
    args = parser.parse_args(argv)
    if args.platform and args.cells:
        parser.error("--platform builds no cell; name cells without it")
    try:
        if args.platform:
            write_platform_files(args.out)
        else:
            build(args.out, args.to, args.cells or None, cells_dir=Path(args.sources))
    except CellError as error:
        # Print a crash's traceback, then the line that names the cell and the stage
        if not isinstance(error.__cause__, KNOWN_ERRORS):
            traceback.print_exception(error.__cause__)
        print(f"epstick: {error}", file=sys.stderr)
        return 1
    except KNOWN_ERRORS as error:
        print(f"epstick: {error}", file=sys.stderr)
        return 1
    return 0
