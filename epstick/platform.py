# OpenROAD platform files from the template

import os
from pathlib import Path

from epstick.template import EP12


class PlatformError(Exception):
    pass


def check_grid(template):
    for name in ("track_pitch", "column_pitch", "track_offset", "column_offset"):
        value = getattr(template, name)
        if value <= 0 or not template.on_grid(value):
            raise PlatformError(f"{name} {value} must be positive and on the {template.grid} grid")
    if template.tracks < 1:
        raise PlatformError(f"a row needs at least one track, got {template.tracks}")


def site_lef(template=EP12):
    check_grid(template)
    return "\n".join([
        "# written by epstick.platform from epstick/template.py",
        "VERSION 5.7 ;",
        f"SITE {template.site}",
        "  SYMMETRY Y ;",
        "  CLASS CORE ;",
        f"  SIZE {template.site_width:.3f} BY {template.row_height:.3f} ;",
        f"END {template.site}",
        "END LIBRARY",
        ""])


def kit_upper_tracks(flow_home):
    # met2 to met5 as in the kit's sky130hd platform
    path = Path(flow_home) / "platforms" / "sky130hd" / "make_tracks.tcl"
    if not path.is_file():
        raise PlatformError(f"{path}: the sky130hd track file is missing")
    lines = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "make_tracks":
            lines[words[1]] = line.strip()
    missing = [layer for layer in ("met2", "met3", "met4", "met5") if layer not in lines]
    if missing:
        raise PlatformError(f"{path}: no tracks for {', '.join(missing)}")
    return [lines[layer] for layer in ("met2", "met3", "met4", "met5")]


def make_tracks(template=EP12, flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PlatformError("FLOW_HOME is not set")
    check_grid(template)
    column, track = template.column_pitch, template.track_pitch
    lines = ["# written by epstick.platform from epstick/template.py",
             f"make_tracks li1 -x_offset {template.column_offset:g} -x_pitch {column:g} "
             f"-y_offset {template.track_offset:g} -y_pitch {track:g}",
             f"make_tracks met1 -x_offset {template.track_offset:g} -x_pitch {track:g} "
             f"-y_offset {template.track_offset:g} -y_pitch {track:g}"]
    lines += kit_upper_tracks(flow_home)
    return "\n".join(lines + [""])


def template_tcl(template=EP12):
    # Row figures that the power grid and floorplan read
    return "\n".join([
        "# written by epstick.platform from epstick/template.py",
        f"set ::env(EP12_ROW_HEIGHT) {template.row_height:g}",
        f"set ::env(EP12_FOLLOWPIN_WIDTH) {template.rail_width:g}",
        f"set ::env(EP12_FOLLOWPIN_PITCH) {2 * template.row_height:g}",
        ""])


def write_platform(out_dir, template=EP12, flow_home=None):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    files = {
        f"{template.name}_site.lef": site_lef(template),
        "make_tracks.tcl": make_tracks(template, flow_home),
        "template.tcl": template_tcl(template),
    }
    for name, text in files.items():
        (out / name).write_text(text)
    return sorted(out / name for name in files)
