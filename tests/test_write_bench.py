"""The write-margin bench of LSUP_X1, run on its own at the slow models and -40 C."""

from pathlib import Path

import pytest

from polsh import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "lsup_x1_write.sp"
CELL = ROOT / "cells" / "LSUP_X1.spice"
SIDES = ["vdd_write_high_v", "vdd_write_low_v"]
FIGURES = SIDES + ["vdd_write_v"]


def simulate(deck, netlist, folder, names, **params):
    text = spice.standalone(deck.read_text(), "ss", -40, {"vdd": 1.08, "vddh": 3.3, **params}, [netlist])
    return spice.figures(spice.run(text, folder), names)


@pytest.fixture(scope="module")
def cell_margin(tmp_path_factory):
    return simulate(BENCH, CELL, tmp_path_factory.mktemp("bench"), FIGURES)


# The bench against a second way

def test_sweep_agrees_with_slow_ramp(cell_margin, tmp_path):
    ramp = simulate(CASES / "lsup_x1_write_ramp.sp", CELL, tmp_path, ["ramp_high_v", "ramp_low_v"])

    assert cell_margin["vdd_write_high_v"] == pytest.approx(ramp["ramp_high_v"], abs=0.010)
    assert cell_margin["vdd_write_low_v"] == pytest.approx(ramp["ramp_low_v"], abs=0.010)


def test_figure_has_digits_below_a_millivolt(cell_margin):
    assert any(abs(cell_margin[name] * 1e3 - round(cell_margin[name] * 1e3)) > 1e-6 for name in FIGURES)


def test_stand_in_switching_at_900_mv(tmp_path):
    margin = simulate(BENCH, CASES / "lsup_x1_stand_in.spice", tmp_path, FIGURES,
                      high_share=0.099, low_share=0.099)

    # X switches between two sweep points 0.1 mV apart
    assert margin["vdd_write_v"] == pytest.approx(0.9, abs=1e-4)


# The larger side

def test_figure_is_the_larger_side(cell_margin):
    assert cell_margin["vdd_write_v"] == pytest.approx(max(cell_margin[name] for name in SIDES), abs=1e-6)


@pytest.mark.parametrize("case, weak, strong", [
    ("lsup_x1_weak_pull.spice", "vdd_write_low_v", "vdd_write_high_v"),
    ("lsup_x1_weak_pull_n.spice", "vdd_write_high_v", "vdd_write_low_v"),
])
def test_weaker_side_sets_the_figure(tmp_path, case, weak, strong):
    margin = simulate(BENCH, CASES / case, tmp_path, FIGURES)

    assert margin[weak] > margin[strong] + 0.010
    assert margin["vdd_write_v"] == pytest.approx(margin[weak], abs=1e-6)


# Cells that give no figure

def test_latch_never_written_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        simulate(BENCH, CASES / "lsup_x1_unwritable.spice", tmp_path, ["vdd_write_v"])


def test_one_side_without_a_figure_fails(tmp_path):
    # without keepers the released node floats, and A held low finds no held wrong state
    with pytest.raises(spice.SimulationError):
        simulate(BENCH, CASES / "lsup_x1_no_keepers.spice", tmp_path, ["vdd_write_v"])


@pytest.mark.parametrize("high_share, low_share", [(0.101, 0.099), (0.099, 0.101)])
def test_wrong_state_just_past_held_fails(tmp_path, high_share, low_share):
    with pytest.raises(spice.SimulationError):
        simulate(BENCH, CASES / "lsup_x1_stand_in.spice", tmp_path, ["vdd_write_v"],
                 high_share=high_share, low_share=low_share)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        simulate(BENCH, tmp_path / "none.spice", tmp_path, FIGURES)
