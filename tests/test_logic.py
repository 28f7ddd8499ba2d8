# Liberty functions: constants alone and inside larger expressions

import pytest

from epstick import logic


@pytest.mark.parametrize("text, value", [("1", True), ("0", False), ("!1", False),
                                         ("!0", True), ("(1)", True), ("1^1", False)])
def test_constant_alone(text, value):
    tree = logic.parse(text)
    print(f"{text} = {logic.evaluate(tree, {})}")
    assert logic.evaluate(tree, {}) is value
    assert logic.pins(tree) == set()


@pytest.mark.parametrize("text, truth", [
    ("A|0", [False, True]),
    ("0|A", [False, True]),
    ("A|1", [True, True]),
    ("A&1", [False, True]),
    ("1&A", [False, True]),
    ("A&0", [False, False]),
    ("A^1", [True, False]),
    ("!(A&1)", [True, False]),
    ("(A|0)&!0", [False, True]),
])
def test_constant_inside_an_expression(text, truth):
    tree = logic.parse(text)
    found = [logic.evaluate(tree, {"A": value}) for value in (False, True)]
    print(f"{text}: {found}")
    assert found == truth
    assert logic.pins(tree) == {"A"}


def test_constant_beside_two_pins():
    tree = logic.parse("!((A1&A2)|B1|0)")
    assert logic.pins(tree) == {"A1", "A2", "B1"}
    for state in logic.states(["A1", "A2", "B1"]):
        want = not ((state["A1"] and state["A2"]) or state["B1"])
        assert logic.evaluate(tree, state) is want, state


@pytest.mark.parametrize("text", ["10", "2", "A|2", "A|", "(1", "1)", "", "A1'b0"])
def test_garbled_constant_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_pin_left_out_of_the_values_fails():
    with pytest.raises(logic.FunctionError, match="no input"):
        logic.evaluate(logic.parse("A|0"), {})
