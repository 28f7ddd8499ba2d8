# ep12_tie power-up bench on the extracted netlist

import argparse
import sys
from pathlib import Path

from epstick import spice

ROOT = Path(__file__).resolve().parent.parent
RAMP = "1u"
STOP = "20u"

# Settled outputs within 10% of their rail, as signoff's logic check asks; LO
# may rise during the ramp, but no more than a quarter of VDD, where the
# gates it drives still read 0
SETTLE_SHARE = 0.10
PEAK_SHARE = 0.25


def deck(name, netlist, corner, **values):
    text = (ROOT / "benches" / name).read_text()
    return text.format(models="\n".join(spice.model_lines(corner)),
                       netlist=Path(netlist).resolve(), vdd=f"{corner.vdd:g}", **values)


def measure(netlist, corner, work_dir):
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"{netlist}: no extracted netlist; run signoff extract first")
    work = Path(work_dir)
    ramp = spice.run(deck("tie_powerup.sp", netlist, corner, ramp=RAMP, stop=STOP),
                     work / f"powerup_{corner.name}", ["lo_peak", "lo_end", "hi_end", "hold_end"])
    settled = spice.run(deck("tie_op.sp", netlist, corner), work / f"op_{corner.name}",
                        ["v(lo)", "v(hi)"])
    return ramp, settled


def judge(ramp, settled, vdd):
    # Problems with the levels; the transient's end must agree with the operating point
    problems = []
    if ramp["lo_end"] > SETTLE_SHARE * vdd:
        problems.append(f"LO settles at {ramp['lo_end']:.4g} V, above {SETTLE_SHARE * vdd:.3g} V")
    if ramp["hi_end"] < (1 - SETTLE_SHARE) * vdd:
        problems.append(f"HI settles at {ramp['hi_end']:.4g} V, below "
                        f"{(1 - SETTLE_SHARE) * vdd:.3g} V")
    if ramp["lo_peak"] > PEAK_SHARE * vdd:
        problems.append(f"LO peaks at {ramp['lo_peak']:.4g} V, above {PEAK_SHARE * vdd:.3g} V")
    for name, ends in (("lo", ramp["lo_end"]), ("hi", ramp["hi_end"])):
        if abs(ends - settled[f"v({name})"]) > SETTLE_SHARE * vdd:
            problems.append(f"{name.upper()} ends at {ends:.4g} V in the ramp but sits at "
                            f"{settled[f'v({name})']:.4g} V at the operating point")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.powerup")
    parser.add_argument("corners", nargs="*", default=["ss_100C_1v60"])
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "ep12_tie.spice"))
    parser.add_argument("--work", default=str(ROOT / "build" / "benches" / "tie"))
    args = parser.parse_args(argv)
    failed = False
    for name in args.corners:
        if name not in spice.CORNERS:
            print(f"unknown corner {name}", file=sys.stderr)
            return 2
        corner = spice.CORNERS[name]
        print(f"ep12_tie power-up at {name}", flush=True)
        try:
            ramp, settled = measure(args.netlist, corner, args.work)
        except spice.SpiceError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for key, value in list(ramp.items()) + list(settled.items()):
            print(f"  {key} = {value:.4g}")
        for problem in judge(ramp, settled, corner.vdd):
            print(f"  fail: {problem}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
