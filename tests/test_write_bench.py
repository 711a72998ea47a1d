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


@pytest.mark.parametrize("latch_vdd, x_vdd", [(0.90, 0.92), (0.92, 0.90)])
def test_later_of_latch_and_x_is_taken(tmp_path, latch_vdd, x_vdd):
    margin = simulate(BENCH, CASES / "lsup_x1_stand_in.spice", tmp_path, FIGURES,
                      high_share=0.099, low_share=0.099, latch_vdd=latch_vdd, x_vdd=x_vdd)

    # the stand-in switches between two sweep points 0.1 mV apart
    for name in FIGURES:
        assert margin[name] == pytest.approx(0.92, abs=1e-4)


def test_x_ahead_of_the_latch_does_not_count(tmp_path):
    margin = simulate(BENCH, CASES / "lsup_x1_skewed_output.spice", tmp_path,
                      FIGURES + ["high_latch_v", "high_x_v"])

    assert margin["high_x_v"] < margin["high_latch_v"] - 0.005
    assert margin["vdd_write_high_v"] == pytest.approx(margin["high_latch_v"], abs=1e-6)
    assert margin["vdd_write_v"] == pytest.approx(margin["high_latch_v"], abs=1e-6)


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


def test_latch_without_keepers_fails(tmp_path):
    # the released node floats, so no wrong state is held
    with pytest.raises(spice.SimulationError):
        simulate(BENCH, CASES / "lsup_x1_no_keepers.spice", tmp_path, ["vdd_write_v"])


@pytest.mark.parametrize("high_share, low_share", [(0.101, 0.099), (0.099, 0.101)])
def test_wrong_state_just_past_held_fails(tmp_path, high_share, low_share):
    with pytest.raises(spice.SimulationError):
        simulate(BENCH, CASES / "lsup_x1_stand_in.spice", tmp_path, ["vdd_write_v"],
                 high_share=high_share, low_share=low_share, latch_vdd=0.9, x_vdd=0.9)


@pytest.mark.parametrize("high_share, low_share", [(0.100, 0.099), (0.099, 0.100)])
def test_wrong_state_exactly_at_the_limit_fails(tmp_path, high_share, low_share):
    """A node a tenth of VDDH from its rail is not held. The node near VDDH lands on 0.9 VDDH exactly,
    while the one near VSS is solved 6e-17 V inside 0.1 VDDH, so only the first tells "at most" from "less than"."""
    with pytest.raises(spice.SimulationError):
        simulate(BENCH, CASES / "lsup_x1_stand_in.spice", tmp_path, ["vdd_write_v"],
                 high_share=high_share, low_share=low_share, latch_vdd=0.9, x_vdd=0.9)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        simulate(BENCH, tmp_path / "none.spice", tmp_path, FIGURES)
