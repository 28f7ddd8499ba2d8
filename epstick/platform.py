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
    # Write the tracks and row figures, and leave the site LEF to build/lef
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    files = {
        "make_tracks.tcl": make_tracks(template, flow_home),
        "template.tcl": template_tcl(template),
    }
    for name, text in files.items():
        (out / name).write_text(text)
    return sorted(out / name for name in files)


# Files the flow takes from the kit's sky130hd platform at build time
KIT_FILES = {"setRC.tcl": "setRC.tcl", "fastroute.tcl": "fastroute.tcl",
             "rcx_patterns.rules": "rcx_patterns.rules",
             "lef/sky130_fd_sc_hd.tlef": "sky130_fd_sc_hd.tlef", "sky130hd.lyp": "ep12.lyp"}


def kit_platform(flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PlatformError("FLOW_HOME is not set")
    path = Path(flow_home) / "platforms" / "sky130hd"
    if not path.is_dir():
        raise PlatformError(f"{path}: the sky130hd platform is missing")
    return path


def klayout_technology(kit_lyt, platform_dir, template=EP12):
    # The kit's KLayout technology, named for the platform and reading its own layer file
    text = Path(kit_lyt).read_text()
    values = {"name": template.name, "base-path": str(Path(platform_dir).resolve()),
              "original-base-path": str(Path(platform_dir).resolve()),
              "layer-properties_file": f"{template.name}.lyp"}
    for tag, value in values.items():
        text, count = re.subn(rf"<{tag}>[^<]*</{tag}>", f"<{tag}>{value}</{tag}>", text)
        if count != 1:
            raise PlatformError(f"{kit_lyt}: {count} <{tag}> elements where one was expected")
    return text


def read_site(path, template=EP12):
    # The SITE block of the site LEF, which must hold the template's site
    path = Path(path)
    if not path.is_file():
        raise PlatformError(f"{path}: no site LEF; run make platform")
    text = path.read_text()
    match = re.search(r"^SITE (\S+)\s.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;.*?^END \1\s*$",
                      text, re.M | re.S)
    if not match:
        raise PlatformError(f"{path}: no complete SITE")
    size = (float(match.group(2)), float(match.group(3)))
    if (match.group(1) != template.site
            or any(abs(value - figure) > template.grid / 2
                   for value, figure in zip(size, (template.site_width, template.row_height)))):
        raise PlatformError(f"{path}: SITE {match.group(1)} {size[0]:g} by {size[1]:g} is not "
                            f"the template's {template.site} {template.site_width:g} by "
                            f"{template.row_height:g}; run make platform")
    return match.group(0)


def merged_lef(site_path, lef_paths, template=EP12):
    # One LEF of the site and every cell, for the flow's SC_LEF
    body = [read_site(site_path, template)]
    for path in sorted(lef_paths):
        text = Path(path).read_text()
        macro = re.search(r"^MACRO .*?^END LIBRARY", text, re.M | re.S)
        if not macro:
            raise PlatformError(f"{path}: no MACRO")
        body.append(macro.group(0)[:-len("END LIBRARY")].rstrip())
    if len(body) == 1:
        raise PlatformError("no cell LEF to merge")
    header = [f"# written by epstick.platform from {Path(site_path).name} and the cell LEFs",
              "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    return "\n".join(header + body + ["END LIBRARY", ""])


def write_flow_platform(out_dir, build_dir, source_dir, template=EP12, flow_home=None):
    # The whole ep12 platform for OpenROAD-flow-scripts, in an emptied folder so
    # that no file of an earlier platform stays beside it
    out = Path(out_dir)
    build_dir = Path(build_dir)
    if out.exists():
        shutil.rmtree(out)
    write_platform(out, template, flow_home)

    # Copy the kit's files
    kit = kit_platform(flow_home)
    for name, target in KIT_FILES.items():
        if not (kit / name).is_file():
            raise PlatformError(f"{kit / name}: missing from the sky130hd platform")
        shutil.copy(kit / name, out / target)
    (out / f"{template.name}.lyt").write_text(klayout_technology(kit / "sky130hd.lyt", out,
                                                                 template))
    for path in sorted(Path(source_dir).iterdir()):
        shutil.copy(path, out / path.name)

    # Merge the site and the cells
    site = build_dir / "lef" / f"{template.name}_site.lef"
    cells = [path for path in (build_dir / "lef").glob("*.lef") if path != site]
    (out / f"{template.name}_merged.lef").write_text(merged_lef(site, cells, template))

    # Take the tt Liberty and the GDS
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
