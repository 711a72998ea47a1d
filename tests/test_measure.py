"""Figures of the 10 MHz transient, measured on raw files that ideal decks write."""

from pathlib import Path

import pytest

from polsh import measure, spice, waves

CASES = Path(__file__).parent / "cases"
# One picosecond in ns and one millivolt in V
PS = 1e-3
MV = 1e-3


def simulate(case, folder, **params):
    """Runs a deck of tests/cases with the given parameters after its title and returns its raw file."""
    title, _, body = (CASES / case).read_text().partition("\n")
    lines = [f".param {name}={value}" for name, value in params.items()]
    spice.run("\n".join([title, *lines, body]), folder)
    return folder / "cycle.raw"


@pytest.fixture(scope="module")
def reduced_swing(tmp_path_factory):
    return simulate("measure_reduced_swing.sp", tmp_path_factory.mktemp("reduced_swing"))


# Levels as shares of each pin's own swing

def test_reduced_swing_figures(reduced_swing):
    figures = measure.measure("sg13g2_LevelUp", reduced_swing)

    assert figures["d1_ns"] == pytest.approx(1.05, abs=PS)
    assert figures["d2_ns"] == pytest.approx(2.05, abs=PS)
    assert figures["rise_ns"] == pytest.approx(0.8, abs=PS)
    assert figures["fall_ns"] == pytest.approx(1.6, abs=PS)
    assert figures["low_v"] == pytest.approx(1.10, abs=MV)
    assert figures["high_v"] == pytest.approx(2.0, abs=MV)


def test_unequal_delays_of_output_and_latch(tmp_path):
    figures = measure.measure("LSUP_X1", simulate("measure_delays.sp", tmp_path))

    assert figures["d1_ns"] == pytest.approx(1.0, abs=PS)
    assert figures["d2_ns"] == pytest.approx(2.0, abs=PS)
    assert figures["d3_ns"] == pytest.approx(0.5, abs=PS)
    assert figures["d4_ns"] == pytest.approx(1.5, abs=PS)
    assert figures["rise_ns"] == pytest.approx(0.4, abs=PS)
    assert figures["fall_ns"] == pytest.approx(0.8, abs=PS)
    assert figures["low_v"] == pytest.approx(0.0, abs=MV)
    assert figures["high_v"] == pytest.approx(3.3, abs=MV)


def test_inverting_output_direction_from_the_waveform(tmp_path):
    figures = measure.measure("sg13g2_inv_1", simulate("measure_inverter.sp", tmp_path))

    assert figures["d1_ns"] == pytest.approx(1.0, abs=PS)
    assert figures["d2_ns"] == pytest.approx(2.0, abs=PS)
    assert figures["fall_ns"] == pytest.approx(0.4, abs=PS)
    assert figures["rise_ns"] == pytest.approx(0.8, abs=PS)


def test_figure_names_of_a_cell_with_two_supplies_and_a_latch(tmp_path):
    figures = measure.measure("LSUP_X1", simulate("measure_delays.sp", tmp_path))

    assert list(figures) == [
        "d1_ns", "d2_ns", "d3_ns", "d4_ns", "rise_ns", "fall_ns", "low_v", "high_v", "energy_pj"]


def test_main_prints_each_figure(tmp_path, capsys):
    raw = simulate("measure_reduced_swing.sp", tmp_path)
    simulate("measure_static.sp", tmp_path, high_level=1.2, vdd_low_r=1.2e6, vdd_high_r=2.4e6,
             vddh_low_r=8e6, vddh_high_r=2e6)
    assert measure.main("sg13g2_LevelUp", raw) == 0

    expected = measure.measure("sg13g2_LevelUp", raw) | measure.static_currents("sg13g2_LevelUp", tmp_path)
    printed = spice.figures(capsys.readouterr().out, list(expected))
    assert "static_na_vddh" in printed
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-9)


# Energy and static currents

@pytest.mark.parametrize("resistance", ["1k", "2k"])
def test_energy_is_c_v_squared_per_period(tmp_path, resistance):
    figures = measure.measure("sg13g2_LevelUp", simulate("measure_energy.sp", tmp_path, r=resistance))

    assert figures["energy_pj"] == pytest.approx(1.0 * 1.2**2 + 0.5 * 2.0**2, rel=0.02)


@pytest.mark.parametrize("resistances, currents", [
    ((1.2e6, 2.4e6, 8e6, 2e6), (1000, 500, 250, 1000)),
    ((2.4e6, 1.2e6, 2e6, 8e6), (500, 1000, 1000, 250)),
])
def test_static_current_is_the_larger_operating_point(tmp_path, resistances, currents):
    names = ["vdd_low_r", "vdd_high_r", "vddh_low_r", "vddh_high_r"]
    simulate("measure_static.sp", tmp_path, high_level=1.2, **dict(zip(names, resistances)))
    figures = measure.static_currents("sg13g2_LevelUp", tmp_path)

    vdd_low, vdd_high, vddh_low, vddh_high = currents
    assert figures["static_na_vdd_a_low"] == pytest.approx(vdd_low, abs=0.01)
    assert figures["static_na_vdd_a_high"] == pytest.approx(vdd_high, abs=0.01)
    assert figures["static_na_vdd"] == pytest.approx(max(vdd_low, vdd_high), abs=0.01)
    assert figures["static_na_vddh_a_low"] == pytest.approx(vddh_low, abs=0.01)
    assert figures["static_na_vddh_a_high"] == pytest.approx(vddh_high, abs=0.01)
    assert figures["static_na_vddh"] == pytest.approx(max(vddh_low, vddh_high), abs=0.01)


@pytest.mark.parametrize("level, passes", [(1.09, True), (1.07, False)])
def test_operating_point_input_within_a_tenth_of_its_rail(tmp_path, level, passes):
    resistances = dict(vdd_low_r=1.2e6, vdd_high_r=1.2e6, vddh_low_r=2e6, vddh_high_r=2e6)
    simulate("measure_static.sp", tmp_path, high_level=level, **resistances)
    if passes:
        assert measure.static_currents("sg13g2_LevelUp", tmp_path)["static_na_vdd"] == pytest.approx(1000, abs=0.01)
    else:
        with pytest.raises(measure.MeasureError):
            measure.static_currents("sg13g2_LevelUp", tmp_path)


def test_missing_operating_point_fails(tmp_path):
    resistances = dict(vdd_low_r=1.2e6, vdd_high_r=1.2e6, vddh_low_r=2e6, vddh_high_r=2e6)
    simulate("measure_static.sp", tmp_path, high_level=1.2, **resistances)
    (tmp_path / "a_high.op").unlink()
    with pytest.raises(waves.WaveError):
        measure.static_currents("sg13g2_LevelUp", tmp_path)


# Edges and holds at their limits

def test_three_edges_from_a_low_first_hold_are_enough(tmp_path):
    figures = measure.measure("sg13g2_LevelUp", simulate("measure_three_edges.sp", tmp_path,
                                                         first=0, second=1.2, gain=1))

    assert figures["d1_ns"] == pytest.approx(0.04, abs=PS)
    assert figures["d2_ns"] == pytest.approx(0.04, abs=PS)
    assert figures["rise_ns"] == pytest.approx(0.08, abs=PS)
    assert figures["fall_ns"] == pytest.approx(0.08, abs=PS)


def test_three_edges_from_a_high_first_hold_fail(tmp_path):
    raw = simulate("measure_three_edges.sp", tmp_path, first=1.2, second=0, gain=1)
    with pytest.raises(measure.MeasureError):
        measure.measure("sg13g2_LevelUp", raw)


def test_output_swing_just_over_the_least_is_measured(tmp_path):
    # a gain of 0.08417 swings X by 0.101 V
    figures = measure.measure("sg13g2_LevelUp", simulate("measure_three_edges.sp", tmp_path,
                                                         first=0, second=1.2, gain=0.08417))

    assert figures["high_v"] - figures["low_v"] == pytest.approx(0.101, abs=MV)
    assert figures["d1_ns"] == pytest.approx(0.04, abs=PS)


def test_output_swing_just_under_the_least_fails(tmp_path):
    # a gain of 0.0825 swings X by 0.099 V
    raw = simulate("measure_three_edges.sp", tmp_path, first=0, second=1.2, gain=0.0825)
    with pytest.raises(measure.MeasureError):
        measure.measure("sg13g2_LevelUp", raw)


def test_output_at_its_90_percent_level_before_the_settled_window(tmp_path):
    figures = measure.measure("sg13g2_LevelUp", simulate("measure_late_output.sp", tmp_path, late=194.4e-9))

    assert figures["d1_ns"] == pytest.approx(44.6, abs=PS)
    assert figures["d2_ns"] == pytest.approx(2.05, abs=PS)


def test_output_short_of_its_90_percent_level_at_the_settled_window_fails(tmp_path):
    raw = simulate("measure_late_output.sp", tmp_path, late=194.7e-9)
    with pytest.raises(measure.MeasureError):
        measure.measure("sg13g2_LevelUp", raw)


@pytest.mark.xfail(strict=True, reason="an output more than a hold behind its input reads as a fast "
                                       "edge of the other direction")
def test_output_a_hold_behind_fails(tmp_path):
    raw = simulate("measure_lagging_output.sp", tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.measure("sg13g2_LevelUp", raw)


# Missing inputs

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        measure.measure("LSUP_X1", tmp_path / "cycle.raw")


def test_missing_trace_fails(reduced_swing):
    # the deck has no latch node
    with pytest.raises(waves.WaveError):
        measure.measure("LSUP_X1", reduced_swing)


def test_unknown_cell_fails(reduced_swing):
    with pytest.raises(measure.MeasureError):
        measure.measure("nocell", reduced_swing)
