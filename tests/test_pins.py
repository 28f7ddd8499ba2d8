# Pin access check on the LEF abstracts

import re

import pytest

from epstick import pins


def test_every_built_pin_is_reachable(built):
    for path in sorted((built / "lef").glob("ep12_*.lef")):
        assert pins.check(path.read_text(), where=path.name) == [], path.name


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
    assert output.splitlines()[-1] == f"pins: {len(paths)} LEF files, 0 problems"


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
    assert lines[-1] == "pins: 2 LEF files, 1 problems"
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
