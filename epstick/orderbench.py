# Order search bench over the library and the larger cases

import argparse
import sys
import tempfile
import time
from pathlib import Path

from epstick import build, datasheet, devices, fold, order
from epstick.template import EP12

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "larger"
KIT = datasheet.KIT

# Nearest kit cell of each larger case and of each cell with no datasheet yet,
# for the width in sites
CASE_PARTNERS = {
    "ep12_dfbbp_1": f"{KIT}__dfbbp_1",
    "ep12_nand4_1": f"{KIT}__nand4_1",
    "ep12_a31oi_1": f"{KIT}__a31oi_1",
    "ep12_a22oi_1": f"{KIT}__a22oi_1",
    "ep12_mux2i_1": f"{KIT}__mux2i_1",
    "ep12_inv_3u": f"{KIT}__inv_4",
    "ep12_o22ai_1": f"{KIT}__o22ai_1",
    "ep12_tgxor2_1": f"{KIT}__xor2_1",
    "ep12_tgmux2_1": f"{KIT}__mux2_1",
    "ep12_a21oi_2": f"{KIT}__a21oi_2",
}


def kit_sites(cell, template):
    # The kit's sites are as wide as ours (0.46 um)
    return round(datasheet.kit_size(cell)[0] / template.site_width)


def measure(path, out, template=EP12):
    # The whole build of the cell, timed, and the figures of its order search
    row = {"cell": Path(path).stem, "states": "", "proved": "", "breaks": "", "bound": "",
           "attempts": "", "skipped": "", "layers": "", "sites": "", "kit": "", "kit_sites": "",
           "seconds": "", "result": "built"}
    try:
        source = build.CellSource(path)
    except build.BuildError as error:
        row["result"] = f"fails: {error}"
        return row
    partner = datasheet.PARTNERS.get(source.name) or CASE_PARTNERS.get(source.name)
    if partner:
        row["kit"], row["kit_sites"] = partner.split("__")[1], kit_sites(partner, template)
    started = time.monotonic()
    found = None
    try:
        drawn = build.build_cell(source, out, "all", template)
        found = drawn.search
        layers = "li1, met1" if drawn.met1 else "li1"
        if drawn.variant.get("negotiated"):
            layers += ", negotiated"
        if drawn.variant.get("corridors"):
            layers += ", through the channel"
        if drawn.variant.get("corridors", 0) > 1:
            layers += " at the breaks too"
        row.update(attempts=drawn.attempts, skipped=drawn.skipped, layers=layers)
    except build.KNOWN_ERRORS as error:
        row["result"] = f"fails: {error}"
    row["seconds"] = f"{time.monotonic() - started:.1f}"

    # Search again for a cell that failed after its order was found
    try:
        if found is None:
            fingers = fold.fold_all(devices.read_devices(source.module, template), template,
                                    source.name)
            found = order.search(source.name, fingers)
        row.update(states=found.expanded, proved="yes" if found.proved else "no",
                   breaks=found.breaks, bound=found.bound)
    except build.KNOWN_ERRORS as error:
        row["result"] = f"fails: {error}"
    lef = out / "lef" / f"{source.name}.lef"
    if row["result"] == "built" and lef.is_file():
        for line in lef.read_text().splitlines():
            if line.strip().startswith("SIZE"):
                row["sites"] = round(float(line.split()[1]) / template.site_width)
    return row


def table(rows):
    lines = ["| Cell | States | Proved | Breaks | Bound | Routing attempts | Skipped by a bound | "
             "Layers | Sites | Kit cell | Kit sites | Build (s) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(str(row[key]) for key in (
            "cell", "states", "proved", "breaks", "bound", "attempts", "skipped", "layers",
            "sites", "kit", "kit_sites", "seconds", "result")) + " |")
    return "\n".join(lines)


def logic_sources(folder):
    for path in sorted(Path(folder).glob("ep12_*.py")):
        if 'LAYOUT = "logic"' in path.read_text():
            yield path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.orderbench")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--cases", default=str(CASES))
    args = parser.parse_args(argv)
    paths = list(logic_sources(args.cells)) + list(logic_sources(args.cases))
    if not paths:
        print("orderbench: no logic cell found", file=sys.stderr)
        return 1
    rows = []
    with tempfile.TemporaryDirectory(prefix="orderbench-") as folder:
        for index, path in enumerate(paths, 1):
            row = measure(path, Path(folder) / path.stem)
            print(f"[{index}/{len(paths)}] {row['cell']}: {row['states']} states, proved "
                  f"{row['proved']}, {row['breaks']} breaks, {row['attempts']} routing attempts "
                  f"({row['skipped'] or 0} skipped by a bound) on {row['layers'] or 'no layer'}, "
                  f"{row['sites']} sites, "
                  f"{row['seconds']} s, {row['result']}", flush=True)
            rows.append(row)
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
