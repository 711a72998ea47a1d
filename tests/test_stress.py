"""The oxide stress monitor, on decks that drive the device terminals from ideal sources."""

import shutil
from pathlib import Path

import pytest

from polsh import spice, stress, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "LSUP_X1.spice"


def simulate(case: str, folder: Path, **params) -> Path:
    """Runs a deck of tests/cases at the typical models and 27 C, and returns the deck as it ran."""
    text = spice.standalone((CASES / case).read_text(), "tt", 27, params, [])
    spice.run(text, folder)
    return folder / "bench.sp"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Simulates each deck and parameter set once for the module."""
    done = {}

    def run(case, **params):
        key = (case, tuple(sorted(params.items())))
        if key not in done:
            done[key] = simulate(case, tmp_path_factory.mktemp(Path(case).stem), **params)
        return done[key]

    return run


# The margin

def test_thin_gate_just_past_the_margin_fails(runs):
    deck = runs("stress_thin_over.sp")
    report = stress.monitor(deck, [deck.parent / "thin.raw"])

    assert not report.passes
    assert report.overstress_mv == pytest.approx(10.1, abs=0.05)
    assert (report.worst.device, report.worst.kind) == ("xhot", "VGS")
    assert report.worst.time == pytest.approx(2e-9, abs=1e-15)
    assert report.settled_overstress_mv == pytest.approx(0, abs=1e-6)


def test_thin_gate_just_within_the_margin_passes(runs):
    deck = runs("stress_thin_within.sp")
    report = stress.monitor(deck, [deck.parent / "thin.raw"])

    assert report.passes, report.worst_line()
    assert report.overstress_mv == pytest.approx(9.9, abs=0.05)
    assert report.worst.device == "xhot"


def test_thick_gate_just_within_the_margin_passes(runs):
    deck = runs("stress_thick_within.sp")
    report = stress.monitor(deck, [deck.parent / "thick.raw"])

    assert report.passes, report.worst_line()
    assert report.overstress_mv == pytest.approx(9.9, abs=0.05)
    assert report.worst.device == "xhot"
    assert report.settled_overstress_mv == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("spike, passes, excess", [(3.3101, False, 10.1), (3.3099, True, 9.9)])
def test_thick_spike_near_its_limit_outside_a_window(runs, spike, passes, excess):
    deck = runs("stress_settled.sp", hold_level=3.0, spike=spike)
    report = stress.monitor(deck, [deck.parent / "inside.raw"])

    assert report.passes == passes
    assert report.overstress_mv == pytest.approx(excess, abs=0.05)
    assert report.worst.time == pytest.approx(4.5e-9, abs=1e-15)
    assert report.settled_overstress_mv == pytest.approx(0, abs=1e-6)


# Settled windows

def test_thick_hold_over_the_settled_limit_fails_inside_a_window(runs):
    deck = runs("stress_settled.sp", hold_level=3.5, spike=3.0)
    report = stress.monitor(deck, [deck.parent / "inside.raw"])

    assert not report.passes
    assert report.settled_overstress_mv == pytest.approx(200, abs=0.05)
    assert report.worst_settled.device == "xn"
    assert 2.76e-9 <= report.worst_settled.time <= 3e-9
    assert report.overstress_mv == pytest.approx(200, abs=0.05)


def test_same_hold_outside_a_window_fails_only_at_every_point(runs):
    deck = runs("stress_settled.sp", hold_level=3.5, spike=3.0)
    report = stress.monitor(deck, [deck.parent / "outside.raw"])

    assert not report.passes
    assert report.overstress_mv == pytest.approx(200, abs=0.05)
    assert report.worst.device == "xn"
    assert report.worst.voltage == pytest.approx(3.5, abs=1e-6)
    assert report.settled_overstress_mv == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("hold_level, passes, excess", [(3.3101, False, 10.1), (3.3099, True, 9.9)])
def test_thick_hold_near_its_settled_limit(runs, hold_level, passes, excess):
    deck = runs("stress_settled.sp", hold_level=hold_level, spike=3.0)
    report = stress.monitor(deck, [deck.parent / "inside.raw"])

    assert report.passes == passes
    assert report.settled_overstress_mv == pytest.approx(excess, abs=0.05)


# The worst of several

@pytest.mark.parametrize("first_peak, second_peak, worst", [(1.70, 1.68, "xfirst"), (1.68, 1.70, "xsecond")])
def test_larger_gate_is_worst_in_either_order(runs, first_peak, second_peak, worst):
    deck = runs("stress_pair.sp", first_peak=first_peak, second_peak=second_peak)
    report = stress.monitor(deck, [deck.parent / "pair.raw"])

    assert report.worst.device == worst
    assert report.worst_settled.device == worst
    assert report.overstress_mv == pytest.approx(50, abs=0.05)
    assert report.settled_overstress_mv == pytest.approx(50, abs=0.05)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worse_raw_file_is_picked_in_either_order(runs, worse_first):
    worse = runs("stress_pair.sp", first_peak=1.70, second_peak=1.0).parent / "pair.raw"
    better = runs("stress_pair.sp", first_peak=1.66, second_peak=1.0).parent / "pair.raw"
    raws = [worse, better] if worse_first else [better, worse]
    report = stress.monitor(worse.parent / "bench.sp", raws)

    assert report.worst.file == worse
    assert report.worst_settled.file == worse
    assert report.overstress_mv == pytest.approx(50, abs=0.05)


def test_headroom_is_reported_below_the_limit(runs):
    deck = runs("stress_pair.sp", first_peak=1.2, second_peak=1.0)
    report = stress.monitor(deck, [deck.parent / "pair.raw"])

    assert report.passes
    assert report.overstress_mv == 0
    assert report.worst.device == "xfirst"
    assert report.worst.excess_mv == pytest.approx(-450, abs=0.05)
    assert "450.000 mV under its 1.65 V limit" in report.worst_line()


# A hand calculation

def test_inverter_peak_matches_hand_calculation(runs):
    deck = runs("stress_inverter.sp")
    report = stress.monitor(deck, [deck.parent / "inverter.raw"])

    # The input swings from 0 to 1.5 V on a 1.2 V supply, and each source and body sits on VSS or
    # VDD. The NMOS therefore sees |VGS| = |VGB| = 1.5 V at the top of the input, and the PMOS sees
    # at most |0 - 1.2| = 1.2 V on VGS and VGB. Both drains are the output, which sits at 0 V while
    # the input is at 1.5 V and at 1.2 V while the input is at 0 V, so |VGD| reaches 1.5 V as well.
    # The peak is 1.5 V, which is 150 mV under the 1.65 V limit.
    assert report.worst.voltage == pytest.approx(1.5, abs=1e-3)
    assert report.worst_settled.voltage == pytest.approx(1.5, abs=1e-3)
    assert report.worst.excess_mv == pytest.approx(-150, abs=1)
    assert report.overstress_mv == 0
    assert report.passes


# Naming and classifying

def test_nets_are_named_as_ngspice_names_them(runs):
    found = stress.devices(CASES / "stress_hierarchy.sp")

    assert [(device.name, device.drain, device.gate, device.source, device.body, device.model)
            for device in found] == [
        ("xtop.xinner.xn", "xtop.xinner.mid", "xtop.bias", "0", "well", "sg13_lv_nmos"),
        ("xtop.xinner.xp", "xtop.xinner.mid", "xtop.bias", "vdd", "vdd", "sg13_lv_pmos"),
    ]
    assert found[1].w == pytest.approx(2e-6)
    assert found[1].l == pytest.approx(0.13e-6)

    # every node above must be in the raw file, or the monitor fails
    deck = runs("stress_hierarchy.sp")
    report = stress.monitor(deck, [deck.parent / "hierarchy.raw"])
    assert report.worst.voltage == pytest.approx(0.8, abs=1e-6)
    assert (report.worst.device, report.worst.kind) == ("xtop.xinner.xn", "VGB")


@pytest.mark.parametrize("a_level", [0, 1.2])
def test_extracted_lsup_x1_is_classified_and_settled(tmp_path, a_level):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extract first"
    shutil.copy(EXTRACTED, tmp_path / "cells.spice")
    deck = simulate("stress_lsup_x1.sp", tmp_path, a_level=a_level)
    report = stress.monitor(deck, [tmp_path / "hold.raw"])

    extracted = [line.split()[0].lower() for line in EXTRACTED.read_text().splitlines() if line[:1] in "Xx"]
    assert sorted(device.name for device in report.devices) == sorted(f"xdut.{name}" for name in extracted)
    assert {device.model for device in report.devices} == set(stress.MOSFET_MODELS)
    assert report.settled_overstress_mv <= stress.MARGIN_MV
    assert report.overstress_mv <= stress.MARGIN_MV


# Output

def test_main_prints_figures_and_worst_lines(runs, capsys):
    deck = runs("stress_thin_over.sp")

    assert stress.main(deck, [deck.parent / "thin.raw"]) == 0
    output = capsys.readouterr().out
    figures = spice.figures(output, ["overstress_mv", "settled_overstress_mv"])
    assert figures["overstress_mv"] == pytest.approx(10.1, abs=0.05)
    assert figures["settled_overstress_mv"] == pytest.approx(0, abs=1e-3)
    words = [line for line in output.splitlines() if "=" not in line]
    assert words == [
        "worst oxide stress: xhot VGS reaches 1.6601 V at 2 ns in thin.raw, 10.100 mV over its 1.65 V limit",
        "worst settled oxide stress: xpair.xhigh VGS reaches 3.3000 V at 0.9028 ns in thin.raw, at its 3.3 V limit",
    ]


# Inputs that give no figure

def test_truncated_raw_fails(runs, tmp_path):
    deck = runs("stress_pair.sp", first_peak=1.2, second_peak=1.0)
    whole = (deck.parent / "pair.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 200])
    with pytest.raises(stress.StressError):
        stress.monitor(deck, [cut])


def test_missing_raw_fails(runs, tmp_path):
    deck = runs("stress_pair.sp", first_peak=1.2, second_peak=1.0)
    with pytest.raises(stress.StressError, match="missing"):
        stress.monitor(deck, [deck.parent / "pair.raw", tmp_path / "none.raw"])


def test_no_raw_fails(runs):
    with pytest.raises(stress.StressError, match="no raw file"):
        stress.monitor(runs("stress_pair.sp", first_peak=1.2, second_peak=1.0), [])


def test_missing_deck_fails(runs, tmp_path):
    raw = runs("stress_pair.sp", first_peak=1.2, second_peak=1.0).parent / "pair.raw"
    with pytest.raises(stress.StressError, match="cannot read"):
        stress.monitor(tmp_path / "none.sp", [raw])


@pytest.mark.parametrize("raw", ["plain.raw", "ramp.raw"])
def test_raw_without_a_settled_vector_of_zeros_and_ones_fails(runs, raw):
    deck = runs("stress_unsettled.sp")
    with pytest.raises(stress.StressError, match="settled"):
        stress.monitor(deck, [deck.parent / raw])


def test_no_settled_point_in_any_raw_fails(runs):
    deck = runs("stress_no_hold.sp")
    with pytest.raises(stress.StressError, match="no raw file has a settled time point"):
        stress.monitor(deck, [deck.parent / "ramp.raw"])


def test_node_missing_from_the_raw_fails(runs):
    deck = runs("stress_some_vectors.sp")
    with pytest.raises(stress.StressError, match=r"v\(drain\), a node of xn"):
        stress.monitor(deck, [deck.parent / "gate.raw"])


def test_raw_starting_after_zero_fails(runs):
    deck = runs("stress_late_start.sp")
    with pytest.raises(stress.StressError, match="starts at 1"):
        stress.monitor(deck, [deck.parent / "late.raw"])


@pytest.mark.parametrize("case, raw, device", [
    ("stress_unknown_subcircuit.sp", "pad.raw", "xpad is an instance of bondpad"),
    ("stress_unknown_model.sp", "generic.raw", "mgeneric has model generic"),
])
def test_unclassified_device_fails(runs, case, raw, device):
    deck = runs(case)
    with pytest.raises(stress.StressError, match=device):
        stress.monitor(deck, [deck.parent / raw])


@pytest.mark.parametrize("case, device", [
    ("stress_short_nmos.sp", "xn is an sg13_hv_nmos of l=0.5u"),
    ("stress_short_pmos.sp", "xp is an sg13_hv_pmos of l=0.45u"),
])
def test_thick_gate_too_short_for_3v3_fails(runs, case, device):
    deck = runs(case)
    with pytest.raises(stress.StressError, match=device):
        stress.monitor(deck, [deck.parent / "short.raw"])


def test_interpolated_raw_fails(runs):
    deck = runs("stress_interpolated.sp")

    # the 1.8 V pulse at 2.5 ns falls between the written points
    assert waves.read_raw(deck.parent / "interpolated.raw", ["v(gate)"])["v(gate)"].max() < 1.65
    with pytest.raises(stress.StressError, match="interp"):
        stress.monitor(deck, [deck.parent / "interpolated.raw"])


@pytest.mark.parametrize("case, option", [("stress_option_interp.sp", "interp"), ("stress_option_scale.sp", "scale")])
def test_refused_option_fails(case, option):
    with pytest.raises(stress.StressError, match=f"option {option}"):
        stress.devices(CASES / case)


def test_raw_with_two_plots_fails(runs):
    deck = runs("stress_two_plots.sp")
    with pytest.raises(stress.StressError):
        stress.monitor(deck, [deck.parent / "plots.raw"])
