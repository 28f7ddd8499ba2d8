# Schematic writer against the Argon netlist rules

import importlib.util
from pathlib import Path

import pytest

from epstick import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


def load(path):
    spec = importlib.util.spec_from_file_location(f"netlist_case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reference_cases():
    return sorted(path.stem for path in CASES.glob("*.py"))


@pytest.mark.parametrize("case", reference_cases())
def test_reference_case(case):
    print(f"writing {case}")
    expected = (CASES / f"{case}.spice").read_text()
    assert netlist.write(load(CASES / f"{case}.py").CELL) == expected


@pytest.mark.parametrize("case", sorted(path.stem for path in (CASES / "errors").glob("*.py")))
def test_bad_input_fails(case):
    source = load(CASES / "errors" / f"{case}.py")
    with pytest.raises(netlist.NetlistError, match=source.ERROR.replace("`", ".")):
        netlist.write(source.CELL)


def test_every_case_has_its_expected_text():
    assert reference_cases()
    for case in reference_cases():
        assert (CASES / f"{case}.spice").is_file(), case


# Exponent form only when at least three characters shorter
@pytest.mark.parametrize("value, text", [
    (0.15, "0.15"), (1000.0, "1000"), (0.0001, "0.0001"), (1e-12, "1e-12"), (1e6, "1e6"),
    (2.0, "2"), (12, "12"), (0.0, "0"), (-0.5, "-0.5"),
    (10000.0, "10000"),        # 1e4 is two shorter
    (100000.0, "1e5"),         # exactly three shorter
    (0.00001, "1e-5"),         # exactly three shorter
    (1500.0, "1500"), (0.25e-9, "2.5e-10"),
    (4.7e-15, "4.7e-15"),
])
def test_number_format(value, text):
    assert netlist.format_number(value) == text


def test_bad_numbers_fail():
    with pytest.raises(netlist.NetlistError, match="Bool"):
        netlist.format_number(True)
    with pytest.raises(netlist.NetlistError, match="finite"):
        netlist.format_number(float("nan"))


def test_wrap_limits():
    exactly = ["x" * 38, "y" * 41]
    assert netlist.wrap(exactly) == [" ".join(exactly)]
    over = ["x" * 38, "y" * 42]
    assert netlist.wrap(over) == ["x" * 38, "+ " + "y" * 42]
    assert netlist.wrap(["a", "z" * 81, "b"]) == ["a", "+ " + "z" * 81, "+ b"]


def test_comment_lines_are_not_broken():
    text = netlist.write(load(CASES / "long_header.py").CELL)
    comment = text.splitlines()[1]
    assert comment.startswith("* Top cell: ") and len(comment) > 80
