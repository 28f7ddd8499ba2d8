# Platform files written from the template

import re

import pytest

from epstick import platform
from epstick.template import EP12, derive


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
    assert read_site(tmp_path / "ep12_site.lef") == ("unitep12", 0.46, 4.08)


def test_changed_pitch_reaches_every_file(tmp_path):
    # A pitch change in a copy of the template moves tracks, site and grid
    changed = derive(EP12, track_pitch=0.36, column_pitch=0.48)
    platform.write_platform(tmp_path, changed)
    tracks = read_tracks(tmp_path / "make_tracks.tcl")
    assert tracks["li1"] == {"-x_offset": 0.24, "-x_pitch": 0.48,
                             "-y_offset": 0.18, "-y_pitch": 0.36}
    assert tracks["met1"]["-y_pitch"] == 0.36 and tracks["met1"]["-x_offset"] == 0.18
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
