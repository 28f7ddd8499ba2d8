# Build every cell and view under build/

import argparse
import importlib.util
import itertools
import sys
import time
from pathlib import Path

import gdstk
import hdl21 as h

from epstick import devices, fold, layout, lef, magview, netlist, order, platform, special, sticks
from epstick.route import RouteError
from epstick.template import EP12

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_ORDER = ("VDD", "VSS", "VPB", "VNB")


class BuildError(Exception):
    pass


class CellSource:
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


def find_cells(cells_dir, names=None):
    paths = sorted(Path(cells_dir).glob("ep12_*.py"))
    sources = {path.stem: path for path in paths}
    if names:
        unknown = [name for name in names if name not in sources]
        if unknown:
            raise BuildError(f"no source for {', '.join(unknown)} in {cells_dir}")
        paths = [sources[name] for name in names]
    if not paths:
        raise BuildError(f"no cell sources in {cells_dir}")
    return [CellSource(path) for path in paths]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def draw_logic(source, template):
    # The first order, fewest breaks first, whose layout routes
    fingers = fold.fold_all(devices.read_devices(source.module, template), template)
    first_error = None
    for candidate in order.search(source.name, fingers):
        columns = candidate.columns
        text = sticks.write(candidate.sticks)
        diagram = sticks.read(text, f"{source.name}.stk")
        for sparse, contact_last, phase in itertools.product((False, True), repeat=3):
            try:
                drawn = layout.draw(source.name, diagram, columns, source.ports, int(phase),
                                    template, contact_last, sparse)
            except RouteError as error:
                first_error = first_error or error
                continue
            return drawn, text
    raise BuildError(str(first_error))


def build_cell(source, out, stop, template):
    # Every view in memory first, so a cell that fails leaves none behind
    name = source.name
    views = {out / "spice" / f"{name}.spice": netlist.write(source.module)}
    if source.layout == "logic":
        drawn, text = draw_logic(source, template)
        views[out / "sticks" / f"{name}.stk"] = text
        cell, lef_class = drawn.cell, "CORE"
        antenna = {port: (drawn.gate_area.get(port, 0.0), drawn.diff_area.get(port, 0.0))
                   for port in source.ports if port not in SUPPLY_ORDER}
    else:
        kind = special.KINDS[source.layout]
        cell, lef_class = kind["draw"](name, template), kind["lef_class"]
        antenna = kind["antenna"](template) if "antenna" in kind else {}

    pins = [(port, source.directions[port]) for port in source.ports]
    views[out / "lef" / f"{name}.lef"] = lef.write_lef(cell, lef_class, pins, antenna, template)

    library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
    library.add(cell)
    gds_path = out / "gds" / f"{name}.gds"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    for path, text in views.items():
        write(path, text)
    magview.gds_to_mag(gds_path, name, out / "mag" / f"{name}.mag")


def build(out, stop="all", names=None, template=EP12):
    out = Path(out)
    template.check()
    sources = find_cells(ROOT / "cells", names)
    started = time.monotonic()
    platform_files = platform.write_platform(out / "platform" / template.name, template)
    write(out / "lef" / f"{template.name}_site.lef", platform.site_lef(template))
    print(f"platform: {' '.join(path.name for path in platform_files)}", flush=True)
    for index, source in enumerate(sources, 1):
        build_cell(source, out, stop, template)
        print(f"[{index}/{len(sources)}] {source.name} built to {stop}", flush=True)
    print(f"{len(sources)} cells in {time.monotonic() - started:.1f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick")
    parser.add_argument("--to", choices=("layout", "all"), default="all")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build(args.out, args.to, args.cells or None)
    except (BuildError, lef.LefError, magview.MagicError, netlist.NetlistError,
            platform.PlatformError, devices.DeviceError, fold.FoldError, order.OrderError,
            layout.LayoutError, sticks.SticksError, ValueError) as error:
        print(f"epstick: {error}", file=sys.stderr)
        return 1
    return 0
