# ngspice runs with the kit's combined models

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([\w().]+)\s*=\s*({NUMBER})(?:\s+at\s*=\s*{NUMBER})?\s*$")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.6, 100),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, -40),
}


def combined():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (path / "continuous" / "models_fet.spice").is_file():
        raise SpiceError(f"{path}: the kit's combined models are missing")
    return path


def model_lines(corner):
    # The continuous model files included directly: the same models as
    # '.lib sky130.lib.spice', loaded in under a second instead of 7 to 9 s
    if corner.process not in PROCESSES:
        raise SpiceError(f"unknown process corner {corner.process}")
    root = combined()
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice",
             f"corners/{corner.process}/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = root / name
        if not path.is_file():
            raise SpiceError(f"{path}: missing model file")
        lines.append(f".include {path}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".option {OPTIONS}"]
    return lines


# A gmin of 1e-12 S would pass 2 pA through every junction node, more than the
# leakage of a small cell, so every run here and in sign-off uses 1e-15 S
OPTIONS = "gmin=1e-15"

SPICEINIT = "\n".join([
    "set num_threads=1",
    "set ng_nomodcheck",
    "set ngbehavior=hsa",
    "set numdgt=10",
    "",
])


def run(deck, work_dir, expected, timeout=600):
    # One ngspice process, one thread, in a folder of its own
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                                text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice did not finish in {work}") from error
    log = result.stdout + result.stderr
    (work / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise SpiceError(f"ngspice failed in {work} (see ngspice.log)\n{log[-1500:]}")
    return parse(log, expected, work)


def parse(log, expected, where="ngspice"):
    # Every expected 'name = value', once; a failed measure is an error
    values = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if match and match.group(1).lower() in expected:
            name = match.group(1).lower()
            if name in values:
                raise SpiceError(f"{where}: {name} printed twice")
            values[name] = float(match.group(2))
        elif re.match(r"^\s*([\w().]+)\s*=\s*failed", line, re.I):
            raise SpiceError(f"{where}: measure failed: {line.strip()}")
    missing = [name for name in expected if name not in values]
    if missing:
        raise SpiceError(f"{where}: ngspice printed no {', '.join(missing)}")
    return values
