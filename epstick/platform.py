# OpenROAD platform files from the template

import os
import re
import shutil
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


# Files the flow takes from the kit's sky130hd platform at build time
KIT_FILES = {"setRC.tcl": "setRC.tcl", "fastroute.tcl": "fastroute.tcl",
             "rcx_patterns.rules": "rcx_patterns.rules", "sky130hd.lyt": "ep12.lyt",
             "sky130hd.lyp": "sky130hd.lyp"}


def kit_platform(flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PlatformError("FLOW_HOME is not set")
    path = Path(flow_home) / "platforms" / "sky130hd"
    if not path.is_dir():
        raise PlatformError(f"{path}: the sky130hd platform is missing")
    return path


def technology_lef(kit_tlef, template=EP12):
    # The kit's technology LEF with the ep12 site added before its first site
    text = Path(kit_tlef).read_text()
    match = re.search(r"^SITE ", text, re.M)
    if not match:
        raise PlatformError(f"{kit_tlef}: no SITE to put {template.site} beside")
    site = "\n".join(line for line in site_lef(template).splitlines()
                     if not line.startswith(("#", "VERSION", "END LIBRARY")))
    return text[:match.start()] + site + "\n\n" + text[match.start():]


def merged_lef(lef_paths):
    # One LEF of every cell, for the flow's SC_LEF
    body = []
    for path in sorted(lef_paths):
        text = Path(path).read_text()
        macro = re.search(r"^MACRO .*?^END LIBRARY", text, re.M | re.S)
        if not macro:
            raise PlatformError(f"{path}: no MACRO")
        body.append(macro.group(0)[:-len("END LIBRARY")].rstrip())
    if not body:
        raise PlatformError("no cell LEF to merge")
    header = ["# written by epstick.platform from the cell LEFs", "VERSION 5.7 ;",
              'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    return "\n".join(header + body + ["END LIBRARY", ""])


def write_flow_platform(out_dir, build_dir, source_dir, template=EP12, flow_home=None):
    # The whole ep12 platform for OpenROAD-flow-scripts
    out = Path(out_dir)
    build_dir = Path(build_dir)
    write_platform(out, template, flow_home)
    kit = kit_platform(flow_home)
    for name, target in KIT_FILES.items():
        if not (kit / name).is_file():
            raise PlatformError(f"{kit / name}: missing from the sky130hd platform")
        shutil.copy(kit / name, out / target)
    for path in sorted(Path(source_dir).iterdir()):
        shutil.copy(path, out / path.name)
    (out / "ep12.tlef").write_text(technology_lef(kit / "lef" / "sky130_fd_sc_hd.tlef", template))
    cells = [path for path in (build_dir / "lef").glob("*.lef")
             if not path.name.endswith("_site.lef")]
    (out / "ep12_merged.lef").write_text(merged_lef(cells))
    library = build_dir / "lib" / f"{template.name}__tt_025C_1v80.lib"
    if not library.is_file():
        raise PlatformError(f"{library}: no tt Liberty for the flow")
    shutil.copy(library, out / library.name)
    gds = out / "gds"
    gds.mkdir(exist_ok=True)
    for path in (build_dir / "gds").glob("*.gds"):
        shutil.copy(path, gds / path.name)
    return out


def main(argv=None):
    import argparse
    import sys

    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(prog="python -m epstick.platform")
    parser.add_argument("--build", default=str(root / "build"))
    parser.add_argument("--source", default=str(root / "flow" / "platform"))
    args = parser.parse_args(argv)
    try:
        out = write_flow_platform(Path(args.build) / "platform" / EP12.name, args.build,
                                  args.source)
    except PlatformError as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"platform written to {out}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
