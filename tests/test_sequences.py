"""The supply-sequence bench of LSUP_X1 and its measurement, on stand-ins."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from polsh import sequences, spice, stress, waves
from polsh.waves import read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "lsup_x1_supplies.sp"
TYPICAL = {"vdd": 1.2, "vddh": 3.3, "vddf": 2.0}

# Settled windows of each sequence in ns, with the supplies that are up in each
WINDOWS = {
    "vddh_first": [(550, 600, {"vddh"}), (2500, 2600, {"vdd", "vddh"})],
    "vdd_first": [(550, 600, {"vdd"}), (2500, 2600, {"vdd", "vddh"})],
    "vdd_drop": [(1000, 1100, {"vddh"}), (2100, 2200, {"vdd", "vddh"})],
    "together": [(1900, 2000, {"vdd", "vddh"})],
}
FIGURES = ["x_follows", "static_na_vdd", "static_na_vddh", "overstress_mv", "settled_overstress_mv"]


def simulate(deck: str, netlist: Path, folder: Path, **params) -> str:
    """Runs the deck as signoff names it, run.sp, at the typical models and 27 C."""
    text = spice.standalone(deck, "tt", 27, {**TYPICAL, **params}, [netlist])
    return spice.run(text, folder, name="run")


def printed_names(output: str) -> list:
    return [match.group(1) for match in map(spice.FIGURE.match, output.splitlines()) if match]


def sequence(transient: str) -> str:
    return transient.rsplit("_a_", 1)[0]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Runs the bench on each stand-in and parameter set once for the module, and returns the
    folder and what ngspice printed."""
    done = {}

    def run(case, **params):
        key = (case, tuple(sorted(params.items())))
        if key not in done:
            folder = tmp_path_factory.mktemp(Path(case).stem)
            done[key] = folder, simulate(BENCH.read_text(), CASES / case, folder, **params)
        return done[key]

    return run


def copy_raws(folder: Path, into: Path) -> Path:
    for path in sequences.raws(folder):
        shutil.copy(path, into / path.name)
    return into


# The deck

def test_deck_writes_eight_transients_of_circuit_vectors_and_settled(runs):
    folder, output = runs("sequences_resistors.spice")

    assert sorted(path.stem for path in folder.glob("*.raw")) == sorted(sequences.TRANSIENTS)
    for path in sequences.raws(folder):
        names = read_raw(path)
        assert all(name in ("time", "settled") or name[:2] in ("v(", "i(") for name in names)
    assert printed_names(output) == []


def test_settled_windows_are_the_last_tenth_of_each_hold(runs):
    folder, _ = runs("sequences_resistors.spice")
    found = {}
    for window in sequences.report(folder).windows:
        found.setdefault(window.transient, []).append((window.start * 1e9, window.stop * 1e9))

    for transient in sequences.TRANSIENTS:
        expected = WINDOWS[sequence(transient)]
        assert len(found[transient]) == len(expected)
        for (start, stop), (nominal_start, nominal_stop, _) in zip(found[transient], expected):
            # a sample lies up to 100 ps after each window opens
            assert nominal_start <= start <= nominal_start + 0.1
            assert stop == pytest.approx(nominal_stop, abs=1e-6)


def test_every_transient_keeps_steps_of_100_ps(runs):
    folder, _ = runs("sequences_resistors.spice")

    for path in sequences.raws(folder):
        assert np.max(np.diff(read_raw(path, ["time"])["time"])) <= 100e-12 * (1 + 1e-6)


def test_a_repeats_vdd_when_high_and_stays_at_vss_when_low(runs):
    folder, _ = runs("sequences_resistors.spice")

    for transient in sequences.TRANSIENTS:
        wave = read_raw(folder / f"{transient}.raw", ["v(a)", "v(vdd)"])
        expected = wave["v(vdd)"] if transient.endswith("_a_high") else 0
        assert wave["v(a)"] == pytest.approx(expected, abs=1e-9)


def test_transient_stopped_short_writes_no_file(runs):
    folder, output = runs("sequences_chatter.spice")

    assert "no sequence: together with A low stopped short of 2 us" in output
    assert printed_names(output) == []
    assert not (folder / "together_a_low.raw").exists()
    assert all((folder / f"{transient}.raw").is_file() for transient in sequences.TRANSIENTS[:-1])
    with pytest.raises(waves.WaveError, match="missing"):
        sequences.measure(folder)


# Static currents

def test_resistors_give_v_over_r_in_each_window(runs):
    folder, _ = runs("sequences_resistors.spice")

    # 1.2 V / 10 Mohm = 120 nA from VDD and 3.3 V / 20 Mohm = 165 nA from VDDH while each
    # is up, and none while it is held at 0 V
    hand_na = {"vdd": 120.0, "vddh": 165.0}
    report = sequences.report(folder)
    up = {(transient, index): supplies
          for transient in sequences.TRANSIENTS
          for index, (_, _, supplies) in enumerate(WINDOWS[sequence(transient)])}
    counted = {}
    for window in report.windows:
        index = counted.setdefault(window.transient, 0)
        counted[window.transient] += 1
        for supply, hand in hand_na.items():
            expected = hand if supply in up[(window.transient, index)] else 0.0
            assert window.drawn_na[supply] == pytest.approx(expected, abs=1e-3)
    assert report.figures() == pytest.approx({"x_follows": 1, "static_na_vdd": 120.0, "static_na_vddh": 165.0},
                                             abs=1e-3)


def test_supply_held_at_0_v_gives_the_magnitude_of_what_it_sinks(runs):
    folder, _ = runs("sequences_feed.spice")
    report = sequences.report(folder)

    # VDDH at 3.3 V feeds VDD held at 0 V through 10 Mohm, 330 nA, which VVDD sinks. With
    # both up 2.1 V drives 210 nA, and with VDDH held at 0 V, VVDDH sinks 1.2 V / 10 Mohm.
    largest = report.largest("vdd")
    assert largest.drawn_na["vdd"] == pytest.approx(-330, abs=1e-3)
    assert sequence(largest.transient) in ("vddh_first", "vdd_drop")
    assert report.figures()["static_na_vdd"] == pytest.approx(330, abs=1e-3)
    assert report.figures()["static_na_vddh"] == pytest.approx(330, abs=1e-3)
    held_vddh = [window.drawn_na["vddh"] for window in report.windows
                 if sequence(window.transient) == "vdd_first" and window.stop < 1e-6]
    assert held_vddh == pytest.approx([-120, -120], abs=1e-3)


@pytest.mark.parametrize("high_ohm, low_ohm, level", [(10e6, 12e6, "high"), (12e6, 10e6, "low")])
def test_largest_current_is_taken_wherever_it_lies(runs, high_ohm, low_ohm, level):
    folder, _ = runs("sequences_leak.spice", high_ohm=high_ohm, low_ohm=low_ohm)
    report = sequences.report(folder)

    # 1.2 V / 10 Mohm from VDD and 3.3 V / 10 Mohm from VDDH, with A at the level given 10 Mohm
    assert report.largest("vdd").transient.endswith(f"_a_{level}")
    assert report.figures()["static_na_vdd"] == pytest.approx(120, abs=1e-3)
    assert report.figures()["static_na_vddh"] == pytest.approx(330, abs=1e-3)


def test_alternating_current_averages_over_whole_steps():
    # trapezoidal steps alternate a capacitor's current around its mean of 0.5
    time_points = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = np.array([0.0, 1.0, 0.0, 1.0, 0.0])

    assert sequences.mean(time_points, current, 0, 4) == pytest.approx(0.5)
    assert sequences.mean(time_points, current, 1, 3) == pytest.approx(0.5)


# X against A

def test_x_just_within_its_band_follows(runs):
    folder, _ = runs("sequences_offset.spice", high_miss=0.099, low_miss=0.099)
    report = sequences.report(folder)

    assert report.x_follows == 1
    assert not any(line.startswith("X does not follow A") for line in report.lines())


@pytest.mark.parametrize("high_miss, low_miss, first", [
    (0.101, 0, "vddh_first_a_high"),
    (0, 0.101, "vddh_first_a_low"),
])
def test_x_just_past_its_band_names_the_first_transient(runs, high_miss, low_miss, first):
    folder, _ = runs("sequences_offset.spice", high_miss=high_miss, low_miss=low_miss)
    report = sequences.report(folder)

    assert report.x_follows == 0
    assert len(report.misses) == 4
    assert f"in {first}.raw" in report.misses[0]
    assert [line for line in report.lines() if line.startswith("X does not follow A")] == [
        f"X does not follow A: {report.misses[0]}"]


def test_x_wrong_in_one_sequence_names_that_transient(runs):
    folder, _ = runs("sequences_together_stuck.spice")
    report = sequences.report(folder)

    assert report.x_follows == 0
    assert len(report.misses) == 1
    assert "X lies 3.3 V from the 3.3 V that A high calls for" in report.misses[0]
    assert "in together_a_high.raw" in report.misses[0]


# Oxide stress of a gate held at VSS and of one left to float while VDD is off

def test_held_gate_passes(runs):
    folder, _ = runs("sequences_held_gate.spice")
    report = stress.monitor(folder / "run.sp", sequences.raws(folder))

    assert sequences.measure(folder)["x_follows"] == 1
    assert report.settled_overstress_mv <= stress.MARGIN_MV
    assert report.overstress_mv <= stress.MARGIN_MV


def test_floating_gate_fails_near_hand_calculation(runs):
    folder, _ = runs("sequences_floating_gate.spice")
    report = stress.monitor(folder / "run.sp", sequences.raws(folder))

    # The 10 ohms hold the gate at VSS until VDD falls through 0.6 V, half way through its
    # 100 ns fall. VDD falls by 0.6 V more, and the floating gate follows by the share of its
    # 0.2 pF coupling in the 1.2 pF at the gate, 0.6 V * 0.2 / 1.2 = 100 mV, below VSS. Under
    # the drain at 3.3 V, VGD is then 3.4 V for the whole off time, 100 mV over the 3.3 V
    # limit, and no other time point of the run is higher. The guard's own gate capacitance
    # of a few fF takes a few tenths of a percent off, and 1 Tohm discharges the gate by less
    # than 1 uV in 1 us.
    assert not report.passes
    assert report.settled_overstress_mv == pytest.approx(100, abs=1)
    assert (report.worst_settled.device, report.worst_settled.kind) == ("xdut.xguard", "VGD")
    assert sequence(report.worst_settled.file.stem) == "vdd_drop"
    assert 1.0e-6 <= report.worst_settled.time <= 1.1e-6
    assert report.overstress_mv == pytest.approx(100, abs=1)
    assert report.overstress_mv >= report.settled_overstress_mv


def test_main_prints_every_figure_once(runs, capsys):
    folder, _ = runs("sequences_held_gate.spice")

    assert sequences.main(folder) == 0
    output = capsys.readouterr().out
    assert printed_names(output) == FIGURES
    assert spice.figures(output, FIGURES)["x_follows"] == 1
    assert [line.split(":")[0] for line in output.splitlines() if "=" not in line] == [
        "largest static current", "largest static current", "worst oxide stress", "worst settled oxide stress"]


# Inputs that give no figure

def test_missing_raw_fails(runs, tmp_path):
    folder = copy_raws(runs("sequences_resistors.spice")[0], tmp_path)
    (folder / "vdd_drop_a_low.raw").unlink()

    with pytest.raises(waves.WaveError, match="missing"):
        sequences.measure(folder)


def test_truncated_raw_fails(runs, tmp_path):
    folder = copy_raws(runs("sequences_resistors.spice")[0], tmp_path)
    path = folder / "together_a_high.raw"
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) - 200])

    with pytest.raises(waves.WaveError):
        sequences.measure(folder)


def test_raw_without_settled_fails(runs, tmp_path):
    folder = copy_raws(runs("sequences_resistors.spice")[0], tmp_path)
    path = folder / "vdd_first_a_high.raw"
    header, binary, data = path.read_bytes().partition(b"Binary:\n")
    assert header.count(b"\tsettled\t") == 1
    path.write_bytes(header.replace(b"\tsettled\t", b"\tsettles\t") + binary + data)

    with pytest.raises(waves.WaveError, match="no trace settled"):
        sequences.measure(folder)


def test_raw_with_a_value_that_is_no_number_fails(runs, tmp_path):
    folder = copy_raws(runs("sequences_resistors.spice")[0], tmp_path)
    path = folder / "vdd_drop_a_high.raw"
    whole = path.read_bytes()
    count = int(whole.split(b"No. Variables:")[1].split()[0])
    path.write_bytes(whole[: len(whole) - 8 * count] + np.full(count, np.nan).tobytes())

    with pytest.raises(sequences.SequenceError, match="no finite number"):
        sequences.measure(folder)


def test_a_at_the_other_rail_than_its_name_fails(runs, tmp_path):
    folder = copy_raws(runs("sequences_resistors.spice")[0], tmp_path)
    shutil.copy(folder / "together_a_low.raw", folder / "together_a_high.raw")

    with pytest.raises(sequences.SequenceError, match="A settles at 0 V in together_a_high.raw"):
        sequences.measure(folder)


def test_final_hold_without_a_window_at_its_end_fails(tmp_path):
    deck = BENCH.read_text()
    final = "let settled = time ge 1.9u and time le 2u"
    assert deck.count(final) == 1
    simulate(deck.replace(final, "let settled = time ge 1.9u and time le 1.95u"),
             CASES / "sequences_resistors.spice", tmp_path)

    with pytest.raises(sequences.SequenceError, match="together_a_high.raw has no settled window at its end"):
        sequences.measure(tmp_path)


@pytest.mark.parametrize("settled, words", [
    ([0, 1, 1, 0.5, 0], "not 0 or 1"),
    ([0, 0, 0, 0, 0], "no settled window"),
    ([0, 1, 0, 1, 1], "settled window of 1 samples"),
])
def test_settled_vector_that_marks_no_window_fails(settled, words):
    with pytest.raises(sequences.SequenceError, match=words):
        sequences.settled_windows(np.arange(5.0), np.array(settled, dtype=float), "case.raw")


def test_settled_runs_are_found_in_order():
    settled = np.array([1, 1, 0, 0, 1, 1, 1, 0, 1, 1], dtype=float)

    assert sequences.settled_windows(np.arange(10.0), settled, "case.raw") == [(0, 1), (4, 6), (8, 9)]
