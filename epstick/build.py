# Build every cell and view under build/

import argparse
import importlib.util
import sys
import time
from pathlib import Path

import gdstk
import hdl21 as h

from epstick import lef, magview, netlist, platform, special, verilog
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
        if self.layout not in special.KINDS:
            raise BuildError(f"{self.path}: unknown LAYOUT {self.layout!r}")
        self.ports = list(self.module.ports)
        self.check_port_order()

    def check_port_order(self):
        # Signals first, then the supplies in their fixed order
        supplies = [name for name in self.ports if name in SUPPLY_ORDER]
        expected = [name for name in SUPPLY_ORDER if name in supplies]
        signals = self.ports[:len(self.ports) - len(supplies)]
        if supplies != expected or any(name in SUPPLY_ORDER for name in signals):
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


def build_cell(source, out, stop, template):
    name = source.name
    kind = special.KINDS[source.layout]

    write(out / "spice" / f"{name}.spice", netlist.write(source.module))

    cell = kind["draw"](name, template)
    library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
    library.add(cell)
    gds_path = out / "gds" / f"{name}.gds"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))

    magview.gds_to_mag(gds_path, name, out / "mag" / f"{name}.mag")
    drawn = lef.read_cell(gds_path, name)
    write(out / "lef" / f"{name}.lef",
          lef.write_lef(drawn, kind["lef_class"], source.ports, template))
    if stop == "layout":
        return
    write(out / "verilog" / f"{name}.v", verilog.write_model(source.module))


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
            platform.PlatformError, ValueError) as error:
        print(f"epstick: {error}", file=sys.stderr)
        return 1
    return 0
