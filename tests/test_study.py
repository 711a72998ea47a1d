import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("lsup_study", ROOT / "study" / "lsup_x1" / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

EDGE = 10e-9
HALF = 10e-9


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def test_delay_follows_reduced_swing():
    time = np.linspace(0, 2 * EDGE, 20001)
    source = ramp(time, EDGE, EDGE + 0.1e-9, 0.0, 1.2)
    target = ramp(time, EDGE + 1e-9, EDGE + 2e-9, 1.1, 3.3)

    delay = study.edge_delay(time, source, target, EDGE, HALF)

    # 90% of the 1.1 V to 3.3 V swing is 3.08 V, reached 1.9 ns after the edge
    assert delay == pytest.approx(1.85e-9, abs=2e-12)


def test_delay_of_falling_target():
    time = np.linspace(0, 2 * EDGE, 20001)
    source = ramp(time, EDGE, EDGE + 0.1e-9, 1.2, 0.0)
    target = ramp(time, EDGE + 0.5e-9, EDGE + 1.5e-9, 3.3, 1.1)

    assert study.edge_delay(time, source, target, EDGE, HALF) == pytest.approx(1.35e-9, abs=2e-12)


def test_missing_crossing_raises():
    time = np.linspace(0, 2 * EDGE, 2001)
    wave = np.full_like(time, 0.4)
    with pytest.raises(study.MeasurementError):
        study.crossing(time, wave, 0.6, EDGE, rising=True)


def test_pin_without_swing_raises():
    time = np.linspace(0, 2 * EDGE, 2001)
    source = ramp(time, EDGE, EDGE + 0.1e-9, 0.0, 1.2)
    target = np.full_like(time, 3.3)
    with pytest.raises(study.MeasurementError):
        study.edge_delay(time, source, target, EDGE, HALF)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """A small ngspice raw file, simulated here so that no waveform is committed."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "study_rc.cir", folder / "rc.cir")
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "rc.raw"


def test_raw_file_reads(rc_raw):
    waves = study.read_raw(rc_raw, ["time", "v(out)"])
    assert len(waves["time"]) == len(waves["v(out)"]) > 10
    assert waves["v(out)"].max() == pytest.approx(0.95, abs=0.05)


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(study.MeasurementError):
        study.read_raw(tmp_path / "none.raw", ["time"])


def test_truncated_raw_file_raises(tmp_path, rc_raw):
    whole = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 100])
    with pytest.raises(study.MeasurementError):
        study.read_raw(cut, ["time", "v(out)"])


def test_missing_trace_raises(rc_raw):
    with pytest.raises(study.MeasurementError):
        study.read_raw(rc_raw, ["time", "v(latch)"])


@pytest.mark.parametrize("order", [1, -1])
def test_excursion_picks_worst_node(order):
    deep = np.array([0.0, -0.42, 3.3, 3.35])
    shallow = np.array([0.0, -0.10, 3.3, 3.52])
    under, over = study.excursion([deep, shallow][::order], 0.0, 3.3)
    assert under == pytest.approx(0.42)
    assert over == pytest.approx(0.22)


def test_transition_of_falling_ramp():
    time = np.linspace(0, 2 * EDGE, 200001)
    wave = ramp(time, EDGE + 0.1e-9, EDGE + 0.2e-9, 1.2, 0.0)

    # 20% to 80% of a 100 ps ramp
    assert study.transition(time, wave, EDGE, HALF) == pytest.approx(60e-12, abs=0.5e-12)


def test_default_driver_keeps_table_name():
    assert study.table_path(study.RESULTS, "inv_1") == study.RESULTS
    assert study.table_path(study.RESULTS, "inv_8").name == "results_inv_8.csv"
    assert study.table_path(study.TRIAL_RESULTS, "inv_8").name == "trials_inv_8.csv"


@pytest.mark.parametrize("driver", sorted(study.DRIVERS))
def test_deck_instantiates_driver(driver):
    lines = study.transient_deck(study.LSUP, study.POINTS[0], driver).splitlines()
    assert [line for line in lines if line.startswith("XDRIVE")] == \
        [f"XDRIVE a in vdrive 0 {study.DRIVERS[driver]}"]


def test_unknown_driver_is_refused():
    with pytest.raises(SystemExit):
        study.main(["--driver", "inv_3"])


def test_named_trials_are_selected():
    duts = study.trial_duts(["t13_keepers_a_on_pull", "t5_no_keeper"])
    assert [dut.name for dut, _ in duts] == ["t5_no_keeper", "t13_keepers_a_on_pull"]


def test_unknown_trial_raises():
    with pytest.raises(ValueError):
        study.trial_duts(["t99_missing"])


def load(name):
    spec = importlib.util.spec_from_file_location(f"lsup_study_{name}", ROOT / "study" / "lsup_x1" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stress_study = load("stress")
sequences_study = load("sequences")


@pytest.mark.parametrize("time, edge", [(60e-9, "A falling"), (100e-9, "A rising"), (149.9e-9, "A rising"),
                                        (150e-9, "A falling"), (199.9e-9, "A falling"), (230e-9, "A rising")])
def test_stress_peak_is_given_the_edge_before_it(time, edge):
    assert stress_study.edge_of(time) == edge


def test_stress_run_without_raw_file_raises(tmp_path):
    (tmp_path / "bench.sp").write_text("one device\nXN d g 0 0 sg13_hv_nmos w=1u l=0.6u\n.end\n")
    point = stress_study.STRESS_POINTS[0]
    with pytest.raises(stress_study.study.MeasurementError):
        stress_study.measure(stress_study.study.LSUP, point, 10, tmp_path)


def stress_row(dut, peak, d1, load=10):
    point = stress_study.STRESS_POINTS[0]
    return {"dut": dut, "corner": point.corner, "vdd": point.vdd, "vddh": point.vddh, "temp": point.temp,
            "load_ff": load, "d1_ns": d1, "d2_ns": 1.0, "peak_v": peak, "device": "xkeep_n", "kind": "VGS",
            "edge": "A falling", "misses": ""}


@pytest.mark.parametrize("order", [1, -1])
def test_stress_summary_picks_highest_peak_and_longest_delay_at_ten_femtofarads(order):
    rows = [stress_row("cell", 3.3246, 1.2), stress_row("cell", 3.3101, 1.7), stress_row("cell", 3.2, 2.6, load=50)]
    line = stress_study.summary(rows[::order])[0]
    assert "peak 3.3246 V" in line
    assert "d1_ns 1.700" in line


def sequence_row(static_vdd, settled):
    point = sequences_study.POINTS[0]
    return {"dut": "cell", "corner": point.corner, "vdd": point.vdd, "vddh": point.vddh, "temp": point.temp,
            "x_follows": 1, "static_na_vdd": static_vdd, "static_na_vddh": 0.1, "overstress_mv": settled,
            "settled_overstress_mv": settled, "misses": ""}


@pytest.mark.parametrize("order", [1, -1])
def test_sequence_summary_picks_largest_current_and_stress(order):
    rows = [sequence_row(3937.0, 0.5), sequence_row(44.2, 78.4)]
    line = sequences_study.summary(rows[::order])[0]
    assert "static_na_vdd 3937" in line
    assert "settled_overstress_mv 78.4" in line
