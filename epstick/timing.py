# Static timing of the routed block

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "block" / "flow" / "results" / "ep12" / "parity_compare" / "base"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SECTIONS = ("clocks", "setup", "hold", "checks", "end")


class TimingError(Exception):
    pass


SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}

# Propagate every clock with a source; a virtual clock has no tree to propagate
foreach clock [all_clocks] {{
  if {{ [llength [get_property $clock sources]] > 0 }} {{
    set_propagated_clock $clock
  }}
}}
read_spef {spef}

report_checks -path_delay max -format full_clock_expanded -fields {{slew cap}} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap}} -digits 4

puts "=== clocks"
foreach clock [all_clocks] {{
  puts "clock [get_name $clock] period [get_property $clock period]"
}}
puts "=== setup"
report_worst_slack -max -digits 6
puts "=== hold"
report_worst_slack -min -digits 6
puts "=== checks"
check_setup -verbose
puts "=== end"
"""


def sta_script(liberty, odb, sdc, spef):
    return SCRIPT.format(liberty=liberty, odb=odb, sdc=sdc, spef=spef)


def sections(text):
    # Lines of each marked section, each marker exactly once and in order
    found = re.findall(r"^=== (\S+)$", text, re.M)
    if found != list(SECTIONS):
        raise TimingError(f"report sections {found or 'none'}, not {list(SECTIONS)}")
    parts = {}
    for name, body in zip(SECTIONS, re.split(r"^=== \S+$", text, flags=re.M)[1:]):
        parts[name] = [line for line in body.splitlines() if line.strip()]
    return parts


def worst_slack(lines, kind):
    if len(lines) != 1:
        raise TimingError(f"{kind} section holds {len(lines)} lines, not one")
    match = re.fullmatch(rf"worst slack {kind} (\S+)", lines[0].strip())
    if not match:
        raise TimingError(f"unread {kind} line: {lines[0].strip()}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise TimingError(f"{kind} slack {match.group(1)} is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise TimingError(f"{kind} slack {match.group(1)}: no constrained path")
    return value


def clocks(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"clock (\S+) period (\S+)", line.strip())
        if not match:
            raise TimingError(f"unread clock line: {line.strip()}")
        found[match.group(1)] = float(match.group(2))
    if not found:
        raise TimingError("no clock")
    return found


def check_warnings(lines):
    # Each warning of check_setup with the names listed under it
    warnings = []
    for line in lines:
        if line.startswith("Warning: "):
            warnings.append((line.strip(), []))
        elif line.startswith("  ") and warnings:
            warnings[-1][1].append(line.strip())
        else:
            raise TimingError(f"unread check_setup line: {line.strip()}")
    return warnings


def unconstrained(warnings):
    names = []
    for warning, listed in warnings:
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", warning)
        if match:
            if int(match.group(1)) != len(listed):
                raise TimingError(f"check_setup counts {match.group(1)} unconstrained endpoints "
                                  f"but lists {len(listed)}")
            names += listed
    return names


def judge(text, corner):
    # Verdict of one corner's report: its figures and every failure
    parts = sections(text)
    result = {
        "corner": corner,
        "clocks": clocks(parts["clocks"]),
        "setup": worst_slack(parts["setup"], "max"),
        "hold": worst_slack(parts["hold"], "min"),
    }
    warnings = check_warnings(parts["checks"])
    result["unconstrained"] = unconstrained(warnings)
    failures = []
    for kind in ("setup", "hold"):
        if result[kind] < 0:
            failures.append(f"{corner}: negative {kind} slack {result[kind] * 1000:.1f} ps")
    if result["unconstrained"]:
        failures.append(f"{corner}: unconstrained endpoints {', '.join(result['unconstrained'])}")
    failures += [f"{corner}: {warning} ({', '.join(listed)})" for warning, listed in warnings
                 if "unconstrained endpoint" not in warning]
    warnings = [line.strip() for line in text.split("=== clocks")[0].splitlines()
                if re.match(r"(Warning|Error|\[WARNING|\[ERROR)", line)]
    failures += [f"{corner}: {line}" for line in warnings]
    result["failures"] = failures
    return result


def worst(results, kind):
    # The corner of least slack of one kind
    if not results:
        raise TimingError("no corner to compare")
    return min(results, key=lambda result: result[kind])


def run_corner(corner, results_dir, sdc, lib_dir, work):
    if shutil.which("openroad") is None:
        raise TimingError("openroad must be on PATH")
    files = {"odb": Path(results_dir) / "6_final.odb", "spef": Path(results_dir) / "6_final.spef",
             "sdc": Path(sdc), "liberty": Path(lib_dir) / f"ep12__{corner}.lib"}
    for name, path in files.items():
        if not path.is_file():
            raise TimingError(f"{path}: no {name}; run the flow first")
    work.mkdir(parents=True, exist_ok=True)
    script = work / f"{corner}.tcl"
    script.write_text(sta_script(**{name: path.resolve() for name, path in files.items()}))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True)
    text = run.stdout + run.stderr
    (work / f"{corner}.log").write_text(text)
    if run.returncode != 0:
        raise TimingError(f"openroad stopped at {corner}:\n{text[-2000:]}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.timing")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--sdc", default=str(ROOT / "flow" / "constraint.sdc"))
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--work", default=str(ROOT / "build" / "block" / "timing"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--reports", nargs="+", help="judge these saved reports instead")
    args = parser.parse_args(argv)
    results = []
    try:
        if args.reports:
            reports = [(Path(path).stem, Path(path).read_text()) for path in args.reports]
        else:
            reports = []
            for corner in args.corners:
                print(f"timing {corner}")
                reports.append((corner, run_corner(corner, args.results, args.sdc, args.lib,
                                                   Path(args.work))))
        for corner, text in reports:
            results.append(judge(text, corner))
    except (TimingError, OSError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for result in results:
        periods = ", ".join(f"{name} {period:g} ns" for name, period in result["clocks"].items())
        print(f"{result['corner']}: {periods}, worst setup slack {result['setup'] * 1000:.1f} ps, "
              f"worst hold slack {result['hold'] * 1000:.1f} ps")
    for kind in ("setup", "hold"):
        least = worst(results, kind)
        print(f"worst {kind}: {least[kind] * 1000:.1f} ps at {least['corner']}")
    failures = [failure for result in results for failure in result["failures"]]
    for failure in failures:
        print(f"fail: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
