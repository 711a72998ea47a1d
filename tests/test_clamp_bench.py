"""The clamp bench of ISOLO_X1, run on its own on the schematic and on stand-ins."""

from pathlib import Path

import pytest

from polsh import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "isolo_x1_clamp.sp"
NAMES = ("clamp_share", "static_na_vdd")


def run(netlist: Path, folder: Path, process="ss", temp=125, vdd=1.08) -> dict:
    deck = spice.standalone(BENCH.read_text(), process, temp, {"vdd": vdd, "vddh": 3.0}, [netlist])
    return spice.figures(spice.run(deck, folder), NAMES)


def test_the_schematic_holds_x_at_vss_with_little_current(tmp_path):
    found = run(ROOT / "cells" / "ISOLO_X1.spice", tmp_path)
    assert 0 <= found["clamp_share"] < 0.01
    assert 0 < found["static_na_vdd"] < 100


def test_a_cell_that_ignores_iso_shows_x_at_vdd(tmp_path):
    """X follows A, so the cell with A high leaves X at VDD, a share of 1."""
    found = run(CASES / "isolo_x1_follower.spice", tmp_path)
    assert found["clamp_share"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("case, largest", [
    ("isolo_x1_follower.spice", 1.08),
    ("isolo_x1_leaks_low.spice", 1.08),
])
def test_the_largest_current_is_taken_wherever_it_lies(tmp_path, case, largest):
    """1 uA per volt, drawn by the cell with A high in one case and A low in the other."""
    found = run(CASES / case, tmp_path)
    assert found["static_na_vdd"] == pytest.approx(largest * 1000, rel=1e-3)
