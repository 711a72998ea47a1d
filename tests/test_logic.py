"""Liberty's Boolean expressions: parsing, evaluation, equality and sensitising states."""

import pytest

from polsh import logic


@pytest.mark.parametrize("text, values, expected", [
    ("A & !ISO", {"A": True, "ISO": False}, True),
    ("A & !ISO", {"A": True, "ISO": True}, False),
    ("A ISO'", {"A": True, "ISO": False}, True),
    ("!VDD + !VDDH + VSS", {"VDD": True, "VDDH": True, "VSS": False}, False),
    ("!VDD + !VDDH + VSS", {"VDD": True, "VDDH": False, "VSS": False}, True),
    ("(A | B) * C", {"A": False, "B": True, "C": True}, True),
    ("A ^ B", {"A": True, "B": True}, False),
])
def test_expressions_evaluate(text, values, expected):
    assert logic.evaluate(logic.parse(text), values) is expected


@pytest.mark.parametrize("text", ["", "A &", "(A & B", "A & B)", "A $ B", "& A", "!"])
def test_garbled_expressions_are_refused(text):
    with pytest.raises(logic.ExpressionError):
        logic.parse(text)


def test_a_name_without_a_value_is_refused():
    with pytest.raises(logic.ExpressionError, match="no value for ISO"):
        logic.evaluate(logic.parse("A & !ISO"), {"A": True})


def test_equality_holds_over_every_assignment():
    assert logic.equivalent("!VDD + !VDDH + VSS", "VSS | !VDDH | VDD'")
    assert not logic.equivalent("!VDD + !VDDH + VSS", "!VDD + VSS")
    assert not logic.equivalent("!VDD + VSS", "!VDD + !VDDH + VSS")


def test_sensitising_states_give_each_input_its_sense():
    assert logic.sensitising("A & !ISO", "A", ["A", "ISO"]) == [({"ISO": False}, "positive_unate")]
    assert logic.sensitising("A & !ISO", "ISO", ["A", "ISO"]) == [({"A": True}, "negative_unate")]
    assert logic.sensitising("A ^ B", "A", ["A", "B"]) == [({"B": False}, "positive_unate"),
                                                           ({"B": True}, "negative_unate")]


def test_states_and_conditions():
    assert logic.states(["A", "ISO"]) == [{"A": False, "ISO": False}, {"A": False, "ISO": True},
                                          {"A": True, "ISO": False}, {"A": True, "ISO": True}]
    assert logic.condition({"A": True, "ISO": False}) == "A&!ISO"
