# Pin access check on the LEF abstracts

import re

import pytest

from epstick import pins


def test_every_built_pin_is_reachable(built):
    # A cell with a row epstick:pins:CELL must still show its listed problem
    listed = pins.listed_cells()
    for path in sorted((built / "lef").glob("ep12_*.lef")):
        problems = pins.check(path.read_text(), where=path.name)
        print(path.name, problems)
        if path.stem in listed:
            assert problems, path.name
        else:
            assert problems == [], path.name


def shift_pin(text, pin, dx):
    # Move every li1 shape of one pin sideways
    head, rest = text.split(f"PIN {pin}\n")
    block, tail = rest.split(f"END {pin}", 1)

    def move(match):
        values = [float(v) for v in match.group(2).split()]
        values = [v + dx if index % 2 == 0 else v for index, v in enumerate(values)]
        return f"{match.group(1)} {' '.join(f'{v:.3f}' for v in values)} ;"

    block = re.sub(r"(RECT|POLYGON) ([-\d. ]+) ;", move, block)
    return f"{head}PIN {pin}\n{block}END {pin}{tail}"


def with_pin_rect(text, pin, rect):
    head, rest = text.split(f"PIN {pin}\n")
    block, tail = rest.split(f"END {pin}", 1)
    block = re.sub(r"RECT [-\d. ]+ ;", f"RECT {rect} ;", block, count=1)
    return f"{head}PIN {pin}\n{block}END {pin}{tail}"


def test_pin_one_grid_step_off_the_track_fails(built):
    # A pin exactly the square around the crossing (0.69, 1.53), then moved or shrunk by 0.005
    text = (built / "lef" / "ep12_inv_1.lef").read_text()
    exact = with_pin_rect(text, "A", "0.605 1.445 0.775 1.615")
    assert pins.check(exact) == []
    for moved in (shift_pin(exact, "A", 0.005), shift_pin(exact, "A", -0.005),
                  with_pin_rect(text, "A", "0.605 1.445 0.775 1.610")):
        problems = pins.check(moved)
        assert len(problems) == 1 and "pin A holds no track crossing" in problems[0]


def test_pin_without_li1_fails(built):
    text = (built / "lef" / "ep12_inv_1.lef").read_text()
    head, rest = text.split("PIN A\n")
    text = head + "PIN A\n" + rest.replace("LAYER li1 ;", "LAYER met1 ;", 1)
    assert any("pin A has no li1 shape" in problem for problem in pins.check(text))


def test_garbled_lef_fails(built):
    text = (built / "lef" / "ep12_inv_1.lef").read_text()
    with pytest.raises(pins.PinError, match="cannot read"):
        pins.check(text.replace("RECT 0.", "RECT x.", 1))
    with pytest.raises(pins.PinError, match="no SIZE"):
        pins.check(text.replace("SIZE", "SIZES"))


def test_no_lef_files_fails(capsys):
    assert pins.main([]) == 1


def test_every_built_lef_passes_and_is_counted(built, capsys):
    paths = [str(path) for path in sorted((built / "lef").glob("ep12_*.lef"))]
    assert paths
    assert pins.main(paths) == 0
    output = capsys.readouterr().out
    print(output.strip())
    assert output.splitlines()[-1].startswith(f"pins: {len(paths)} LEF files, 0 problems, ")


@pytest.mark.parametrize("moved_first", [True, False])
def test_one_bad_lef_among_good_fails(built, tmp_path, capsys, moved_first):
    text = (built / "lef" / "ep12_inv_1.lef").read_text()
    exact = with_pin_rect(text, "A", "0.605 1.445 0.775 1.615")
    good = tmp_path / "good.lef"
    good.write_text(exact)
    moved = tmp_path / "moved.lef"
    moved.write_text(shift_pin(exact, "A", 0.005))
    paths = [str(moved), str(good)] if moved_first else [str(good), str(moved)]
    assert pins.main(paths) == 1
    lines = capsys.readouterr().out.splitlines()
    print(lines)
    assert lines[-1] == "pins: 2 LEF files, 1 problems, 0 listed misses"
    assert lines[0].startswith(f"{moved}: pin A holds no track crossing")


def test_missing_or_garbled_lef_fails(built, tmp_path, capsys):
    good = str(built / "lef" / "ep12_inv_1.lef")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text((built / "lef" / "ep12_inv_1.lef").read_text().replace("SIZE", "SIZES"))
    for paths in ([good, str(tmp_path / "none.lef")], [str(garbled), good]):
        assert pins.main(paths) == 1
        error = capsys.readouterr().err
        print(error.strip())
        assert error.startswith("pins: ")


def with_obstruction(text, rect):
    # One met1 obstruction added before the macro's end
    head, tail = text.rsplit("END ep12_inv_1", 1)
    return f"{head}  OBS\n    LAYER met1 ;\n      RECT {rect} ;\n  END\nEND ep12_inv_1{tail}"


@pytest.mark.parametrize("gap, clean", [(0.14, True), (0.135, False)])
def test_met1_obstruction_near_the_only_crossing(built, gap, clean):
    # The pin holds only the crossing (0.69, 1.53); an OBS wire lies right of its 0.32 um pad
    text = with_pin_rect((built / "lef" / "ep12_inv_1.lef").read_text(), "A",
                         "0.605 1.445 0.775 1.615")
    edge = 0.69 + 0.16 + gap
    problems = pins.check(with_obstruction(text, f"{edge:.3f} 1.460 1.300 1.600"))
    print(problems)
    if clean:
        assert problems == []
    else:
        assert len(problems) == 1 and "pin A has no track crossing with room" in problems[0]


def test_garbled_obstruction_fails(built):
    text = with_obstruction((built / "lef" / "ep12_inv_1.lef").read_text(), "1.0 x 1.3 1.6")
    with pytest.raises(pins.PinError, match="cannot read"):
        pins.check(text)


def closed_inverter(built):
    # ep12_inv_1 with A's only li1 crossing under a met1 obstruction
    text = with_pin_rect((built / "lef" / "ep12_inv_1.lef").read_text(), "A",
                         "0.605 1.445 0.775 1.615")
    return with_obstruction(text, "0.500 1.460 1.300 1.600")


def obstructed(built, folder):
    path = folder / "ep12_inv_1.lef"
    path.write_text(closed_inverter(built))
    return path


@pytest.mark.parametrize("listed, status", [(True, 0), (False, 1)])
def test_listed_cell_is_a_miss_and_an_unlisted_one_fails(built, tmp_path, capsys, listed,
                                                          status):
    pending = tmp_path / "pending"
    pending.write_text("epstick:pins:ep12_inv_1  a reason\n" if listed else "# none\n")
    assert pins.main([str(obstructed(built, tmp_path))], pending) == status
    output = capsys.readouterr().out
    print(output)
    assert ("listed miss: " in output) is listed


def test_listed_cell_with_no_problem_fails(built, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("epstick:pins:ep12_inv_1  a reason\n")
    assert pins.main([str(built / "lef" / "ep12_inv_1.lef")], pending) == 1
    assert "nothing fails under the pending row epstick:pins:ep12_inv_1" in capsys.readouterr().out


def test_missing_pending_list_fails(built, tmp_path):
    assert pins.main([str(built / "lef" / "ep12_inv_1.lef")], tmp_path / "none") == 1


# A pin closed in on li1 reached through its met1

def with_met1_pin(text, pin, rect):
    # One met1 rectangle added to the pin's PORT
    head, rest = text.split(f"PIN {pin}\n")
    block, tail = rest.split(f"END {pin}", 1)
    block = block.replace("    END\n", f"      LAYER met1 ;\n        RECT {rect} ;\n    END\n", 1)
    return f"{head}PIN {pin}\n{block}END {pin}{tail}"


@pytest.mark.parametrize("gap, clean", [(0.14, True), (0.135, False)])
def test_met1_pin_takes_a_via1_where_li1_is_closed(built, gap, clean):
    # A's met1 on the 2.55 track; an OBS wire above, gap from the via1's 0.26 um landing
    text = with_met1_pin(closed_inverter(built), "A", "0.100 2.480 1.300 2.620")
    y0 = 2.55 + 0.13 + gap
    problems = pins.check(with_obstruction(text, f"0.000 {y0:.3f} 1.380 {y0 + 0.14:.3f}"))
    print(problems)
    if clean:
        assert problems == []
    else:
        assert len(problems) == 1 and "nor for a via1 on its met1" in problems[0]


def test_closed_pin_without_met1_names_its_li1(built):
    problems = pins.check(closed_inverter(built))
    assert len(problems) == 1 and "clear of the cell's met1" in problems[0]


def test_met1_pin_off_every_track_fails(built):
    # The wire lies between the 2.21 and 2.55 tracks, so no via1 stands on a crossing
    text = with_met1_pin(closed_inverter(built), "A", "0.100 2.300 1.300 2.440")
    problems = pins.check(text)
    assert len(problems) == 1 and "nor for a via1 on its met1" in problems[0]


def test_garbled_met1_pin_fails(built):
    text = with_met1_pin(closed_inverter(built), "A", "0.100 2.480 x 2.620")
    with pytest.raises(pins.PinError, match="cannot read"):
        pins.check(text)


def test_via1_landing_by_hand():
    # The landing is 0.32 by 0.26 um: an OBS corner 0.14 um from it diagonally passes
    met1 = [pins.gdstk.rectangle((0.0, 2.48), (2.0, 2.62))]
    corner = 0.14 / 2 ** 0.5
    for step, room in ((0.0, True), (0.002, False)):
        x0, y0 = 1.0 + 0.16 + corner - step, 2.55 + 0.13 + corner - step
        obstruction = [pins.gdstk.rectangle((x0, y0), (x0 + 0.5, y0 + 0.5))]
        assert pins.via1_room(obstruction, met1, 1.0, 2.55) is room


def test_met1_pin_geometry_only_where_li1_is_closed(built):
    # The build gives a signal pin its met1 only where no li1 crossing has room
    found = 0
    for path in sorted((built / "lef" ).glob("ep12_*.lef")):
        text = path.read_text()
        width = float(re.search(r"SIZE\s+([\d.]+)", text).group(1))
        obstructions = pins.read_obstructions(text)
        li1 = pins.read_pins(text)
        for name in pins.read_met1_pins(text):
            found += 1
            held = [(x, y) for x, y in pins.crossings(width) if pins.holds_square(li1[name], x, y)]
            print(f"{path.stem} {name}: met1 pin geometry, li1 crossings {held}")
            assert not any(pins.reachable(obstructions, x, y) for x, y in held)
    print(f"{found} pins with met1 geometry")
