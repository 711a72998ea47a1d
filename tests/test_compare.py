from pathlib import Path

import pytest

from polsh import compare

ROOT = Path(__file__).parent.parent


def results(first: dict, second: dict) -> dict:
    """Every subject at the typical corner at 27 C and at the slow corner at 125 C."""
    found = {}
    for subject in compare.subjects(ROOT):
        found[(subject.label, "typ", 27)] = dict(first)
        found[(subject.label, "slow", 125)] = dict(second)
    return found


def row(text: str, name: str) -> list:
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 5]]


@pytest.fixture
def table(monkeypatch):
    monkeypatch.setattr(compare, "areas", lambda root: {subject.label: "1.00" for subject in compare.subjects(root)})
    return lambda first, second: compare.table(results(first, second), ROOT)


BASE = {"d1_ns": 0.5, "d2_ns": 0.6, "energy_pj": 0.7, "static_na_vdd": 1.0, "toggle_mhz": 900.0,
        "toggle_bound": False, "overstress_mv": 0.0}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_delay_and_least_toggle_in_either_order(table, order):
    slow = BASE | {"d1_ns": 1.5, "toggle_mhz": 300.0}
    first, second = (BASE, slow) if order == 0 else (slow, BASE)
    text = table(first, second)
    assert row(text, "D1, worst of nine points (ns)") == ["1.500"] * 4
    assert row(text, "toggle rate, least of nine points (MHz)") == ["300"] * 4
    assert row(text, "D1 at typ, 27 C (ns)") == ["0.500" if order == 0 else "1.500"] * 4


def test_hot_and_cool_static_currents_kept_apart(table):
    text = table(BASE | {"static_na_vdd": 0.2}, BASE | {"static_na_vdd": 30.0})
    assert row(text, "static current from VDD, worst at -40 and 27 C (nA)") == ["0.200"] * 4
    assert row(text, "static current from VDD, worst at 125 C (nA)") == ["30.00"] * 4


def test_figure_a_cell_lacks_is_marked(table):
    text = table(BASE, BASE)
    assert row(text, "static current from VDDH, worst at 125 C (nA)") == ["n/a"] * 4


def test_toggle_at_the_top_of_the_search_is_a_lower_bound(table):
    text = table(BASE | {"toggle_mhz": 4961.9, "toggle_bound": True}, BASE | {"toggle_mhz": 4961.9, "toggle_bound": True})
    assert row(text, "toggle rate at typ, 27 C (MHz)") == ["4962 or more"] * 4
