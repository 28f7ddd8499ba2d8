# Platform files written from the template

import re
from pathlib import Path

import pytest

from epstick import platform
from epstick.template import EP12, derive

ROOT = Path(__file__).resolve().parent.parent


def read_tracks(path):
    tracks = {}
    for line in path.read_text().splitlines():
        if line.startswith("make_tracks"):
            words = line.split()
            options = dict(zip(words[2::2], map(float, words[3::2])))
            tracks[words[1]] = options
    return tracks


def read_site(path):
    text = path.read_text()
    match = re.search(r"SITE (\S+).*?SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S)
    assert match, text
    return match.group(1), float(match.group(2)), float(match.group(3))


def test_ep12_platform(tmp_path):
    platform.write_platform(tmp_path, EP12)
    tracks = read_tracks(tmp_path / "make_tracks.tcl")
    assert tracks["li1"] == {"-x_offset": 0.23, "-x_pitch": 0.46,
                             "-y_offset": 0.17, "-y_pitch": 0.34}
    assert tracks["met1"] == {"-x_offset": 0.17, "-x_pitch": 0.34,
                              "-y_offset": 0.17, "-y_pitch": 0.34}
    assert set(tracks) == {"li1", "met1", "met2", "met3", "met4", "met5"}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["make_tracks.tcl", "template.tcl"]
    (tmp_path / "ep12_site.lef").write_text(platform.site_lef(EP12))
    assert read_site(tmp_path / "ep12_site.lef") == ("unitep12", 0.46, 4.08)


def test_changed_pitch_reaches_every_file(tmp_path):
    # A pitch change in a copy of the template moves tracks, site and grid
    changed = derive(EP12, track_pitch=0.36, column_pitch=0.48)
    platform.write_platform(tmp_path, changed)
    tracks = read_tracks(tmp_path / "make_tracks.tcl")
    assert tracks["li1"] == {"-x_offset": 0.24, "-x_pitch": 0.48,
                             "-y_offset": 0.18, "-y_pitch": 0.36}
    assert tracks["met1"]["-y_pitch"] == 0.36 and tracks["met1"]["-x_offset"] == 0.18
    (tmp_path / "ep12_site.lef").write_text(platform.site_lef(changed))
    assert read_site(tmp_path / "ep12_site.lef") == ("unitep12", 0.48, 4.32)
    figures = (tmp_path / "template.tcl").read_text()
    assert "EP12_ROW_HEIGHT) 4.32" in figures and "EP12_FOLLOWPIN_PITCH) 8.64" in figures


def test_pitch_off_grid_fails(tmp_path):
    # Half a grid step past the 0.005 grid
    with pytest.raises(platform.PlatformError, match="grid"):
        platform.write_platform(tmp_path, derive(track_pitch=0.3425))


def test_missing_kit_track_file_fails(tmp_path):
    with pytest.raises(platform.PlatformError, match="missing"):
        platform.make_tracks(EP12, flow_home=tmp_path)


def test_garbled_kit_track_file_fails(tmp_path):
    kit = tmp_path / "platforms" / "sky130hd"
    kit.mkdir(parents=True)
    (kit / "make_tracks.tcl").write_text("make_tracks met2 -x_offset 0.23\nmake_trax met3\n")
    with pytest.raises(platform.PlatformError, match="met3"):
        platform.make_tracks(EP12, flow_home=tmp_path)


def test_no_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform.PlatformError, match="FLOW_HOME"):
        platform.make_tracks(EP12)


# The flow platform

CELL_LEF = """VERSION 5.7 ;
MACRO ep12_inv_1
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  SITE unitep12 ;
END ep12_inv_1
END LIBRARY
"""


@pytest.fixture
def built(tmp_path):
    # A build folder with the site, one cell, the tt Liberty and its GDS
    build = tmp_path / "build"
    for folder in ("lef", "lib", "gds"):
        (build / folder).mkdir(parents=True)
    (build / "lef" / "ep12_site.lef").write_text(platform.site_lef(EP12))
    (build / "lef" / "ep12_inv_1.lef").write_text(CELL_LEF)
    (build / "lib" / "ep12__tt_025C_1v80.lib").write_text("library (ep12__tt_025C_1v80) { }\n")
    (build / "gds" / "ep12_inv_1.gds").write_bytes(b"")
    return build


def flow_platform(built):
    out = built / "platform" / "ep12"
    return platform.write_flow_platform(out, built, ROOT / "flow" / "platform")


def test_flow_platform_reads_its_own_files(built):
    out = flow_platform(built)
    print(f"flow platform in {out}: {' '.join(sorted(path.name for path in out.iterdir()))}")
    settings = dict(re.findall(r"^export (\w+) \??= \$\(PLATFORM_DIR\)/(\S+)$",
                               (out / "config.mk").read_text(), re.M))
    for name in ("TECH_LEF", "SC_LEF", "LIB_FILES", "KLAYOUT_TECH_FILE", "TAPCELL_TCL", "PDN_TCL"):
        assert (out / settings[name]).is_file(), name
    technology = (out / settings["KLAYOUT_TECH_FILE"]).read_text()
    assert "sky130hd" not in technology
    assert re.findall(r"<base-path>(.*)</base-path>", technology) == [str(out.resolve())]
    assert re.findall(r"<layer-properties_file>(.*)</layer-properties_file>",
                      technology) == ["ep12.lyp"]
    assert (out / "ep12.lyp").is_file()


def test_flow_platform_has_one_site(built):
    out = flow_platform(built)
    sites = {path.name: len(re.findall(r"^SITE unitep12", path.read_text(), re.M))
             for path in out.glob("*lef")}
    print(f"unitep12 in {sites}")
    assert {name: count for name, count in sites.items() if count} == {"ep12_merged.lef": 1}
    site = platform.read_site(built / "lef" / "ep12_site.lef")
    merged = (out / "ep12_merged.lef").read_text()
    assert site in merged and merged.index(site) < merged.index("MACRO ep12_inv_1")
    tlef = platform.kit_platform() / "lef" / "sky130_fd_sc_hd.tlef"
    assert (out / "sky130_fd_sc_hd.tlef").read_text() == tlef.read_text()


def test_flow_platform_clears_earlier_files(built):
    stale = built / "platform" / "ep12" / "ep12.tlef"
    stale.parent.mkdir(parents=True)
    stale.write_text("SITE unitep12\n")
    flow_platform(built)
    assert not stale.exists()


@pytest.mark.parametrize("width, height", [(0.465, 4.08), (0.46, 4.075), (0.455, 4.08)])
def test_site_one_grid_step_off_the_template_fails(built, width, height):
    stale = platform.site_lef(EP12).replace("SIZE 0.460 BY 4.080",
                                            f"SIZE {width:.3f} BY {height:.3f}")
    (built / "lef" / "ep12_site.lef").write_text(stale)
    with pytest.raises(platform.PlatformError, match="template"):
        flow_platform(built)


def test_site_of_another_name_fails(built):
    (built / "lef" / "ep12_site.lef").write_text(platform.site_lef(EP12).replace("unitep12",
                                                                                "unithd"))
    with pytest.raises(platform.PlatformError, match="unithd"):
        flow_platform(built)


def test_missing_site_fails(built):
    (built / "lef" / "ep12_site.lef").unlink()
    with pytest.raises(platform.PlatformError, match="no site LEF"):
        flow_platform(built)


def test_garbled_site_fails(built):
    (built / "lef" / "ep12_site.lef").write_text(platform.site_lef(EP12).replace("END unitep12",
                                                                                "END"))
    with pytest.raises(platform.PlatformError, match="no complete SITE"):
        flow_platform(built)


def test_no_cell_fails(built):
    (built / "lef" / "ep12_inv_1.lef").unlink()
    with pytest.raises(platform.PlatformError, match="no cell LEF"):
        flow_platform(built)


@pytest.mark.parametrize("tag, text", [
    ("layer-properties_file", ""),
    ("base-path", "<base-path>a</base-path><base-path>b</base-path>"),
])
def test_garbled_klayout_technology_fails(tmp_path, tag, text):
    kit = (platform.kit_platform() / "sky130hd.lyt").read_text()
    garbled = re.sub(rf"<{tag}>[^<]*</{tag}>", text, kit, count=1)
    (tmp_path / "kit.lyt").write_text(garbled)
    with pytest.raises(platform.PlatformError, match=f"<{tag}>"):
        platform.klayout_technology(tmp_path / "kit.lyt", tmp_path / "ep12")
