# Routing bounds against the router: every ladder attempt, routed with the bounds only watched

import argparse
import itertools
import sys
import time
from pathlib import Path

from epstick import build, devices, fold, layout, order, orderbench, route, sticks
from epstick.template import EP12

ORDERS = 8                    # the ladder's orders on li1 alone


def ladder():
    # Every variant of the build's ladder, li1 alone first
    return [(layers,) + variant for layers, _ in build.LADDER
            for variant in build.ladder_variants(layers)]


class Watch:
    # The bounds' verdicts on each layout, while the router goes on regardless
    def __init__(self):
        self.columns = route.Router.shortfall
        self.rows = route.Router.rows_shortfall
        self.seen = {}

    def __enter__(self):
        watch = self

        def columns(router, terminals):
            watch.seen["x"] = watch.columns(router, terminals)
            return None

        def rows(router, terminals):
            watch.seen["y"] = watch.rows(router, terminals)
            return None

        route.Router.shortfall, route.Router.rows_shortfall = columns, rows
        return self

    def __exit__(self, *exc):
        route.Router.shortfall, route.Router.rows_shortfall = self.columns, self.rows


def study(path, orders=ORDERS, template=EP12):
    # Attempts, refused, routed and refused though routed over the first orders of one cell
    source = build.CellSource(path)
    fingers = fold.fold_all(devices.read_devices(source.module, template), template,
                            source.name)
    found = order.search(source.name, fingers)
    candidates = itertools.islice(
        itertools.chain(found, order.fallbacks(source.name, fingers, found)), orders)
    row = {"cell": source.name, "attempts": 0, "refused": 0, "routed": 0, "unsound": 0}
    with Watch() as watch:
        for candidate in candidates:
            diagram = sticks.read(sticks.write(candidate.sticks), f"{source.name}.stk")
            for layers, sparse, last, phase, directed, corridors, negotiated in ladder():
                watch.seen.clear()
                try:
                    layout.draw(source.name, diagram, candidate.columns, source.ports,
                                int(phase), template, last, sparse, layers, directed,
                                corridors, negotiated)
                    routed = True
                except route.RouteError:
                    routed = False
                refused = watch.seen.get("y") is not None or (
                    "met1" not in layers and watch.seen.get("x") is not None)
                row["attempts"] += 1
                row["refused"] += refused
                row["routed"] += routed
                row["unsound"] += refused and routed
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.boundbench")
    parser.add_argument("--cells", default=str(orderbench.ROOT / "cells"))
    parser.add_argument("--cases", default=str(orderbench.CASES))
    parser.add_argument("--orders", type=int, default=ORDERS)
    parser.add_argument("names", nargs="*", metavar="cell",
                        help="cells to study (default: every logic cell and larger case)")
    args = parser.parse_args(argv)
    paths = list(orderbench.logic_sources(args.cells)) + list(orderbench.logic_sources(args.cases))
    if args.names:
        unknown = sorted(set(args.names) - {path.stem for path in paths})
        if unknown:
            print(f"boundbench: no logic cell or case named {', '.join(unknown)}", file=sys.stderr)
            return 1
        paths = [path for path in paths if path.stem in args.names]
    if not paths:
        print("boundbench: no logic cell found", file=sys.stderr)
        return 1
    total = {"attempts": 0, "refused": 0, "routed": 0, "unsound": 0}
    for index, path in enumerate(paths, 1):
        started = time.monotonic()
        try:
            row = study(Path(path), args.orders)
        except build.KNOWN_ERRORS as error:
            print(f"boundbench: {path.stem}: {error}", file=sys.stderr)
            return 1
        for key in total:
            total[key] += row[key]
        print(f"[{index}/{len(paths)}] {row['cell']}: {row['attempts']} attempts, "
              f"{row['refused']} refused by a bound, {row['routed']} routed, "
              f"{row['unsound']} refused though they routed, "
              f"{time.monotonic() - started:.0f} s", flush=True)
    print(f"{total['attempts']} attempts, {total['refused']} refused by a bound, "
          f"{total['routed']} routed, {total['unsound']} refused though they routed")
    return 1 if total["unsound"] else 0


if __name__ == "__main__":
    sys.exit(main())
