"""The transient benches of our cells and of the kit's, run on their own at the typical models and 27 C."""

import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from polsh import spice
from polsh.waves import read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = {"vdd": 1.2, "vddh": 3.3, "vddf": 2.0}

# The search bisects 100 MHz to 5 GHz geometrically in 9 steps after a step at 100 MHz
STEPS = 10
LOWEST_MHZ = 100
HIGHEST_MHZ = 5000
BRACKET = (HIGHEST_MHZ / LOWEST_MHZ) ** (1 / 2 ** (STEPS - 1))
RUN_LIMIT_S = 20

STAND_IN = CASES / "benches_lsup_x1_rc.spice"
SMALL_SWING = CASES / "benches_lsup_x1_small_swing.spice"
JUMP = CASES / "benches_lsup_x1_jump.spice"
CYCLE_EDGES_NS = [50, 100, 150, 200]
CYCLE_STOP_NS = 250


def kit_netlist(library: str, name: str) -> Path:
    return spice.kit() / "libs.ref" / library / "spice" / name


def simulate(deck: str, netlist, folder, **params) -> str:
    text = spice.standalone((BENCHES / deck).read_text(), "tt", 27, {**TYPICAL, **params}, [netlist])
    return spice.run(text, folder)


def toggle_mhz(output: str) -> float:
    return spice.figures(output, ["toggle_mhz"])["toggle_mhz"]


def hand_mhz(tau: float) -> float:
    """Highest rate of a square wave through an RC at which the output reaches 10% and 90% of its swing.
    In steady state the output turns at 1 / (1 + exp(-h / tau)) of the swing for a half period h, which
    is 90% where h = tau ln 9."""
    return 1 / (2 * tau * math.log(9)) / 1e6


def printed_names(output: str) -> list:
    return [match.group(1) for match in map(spice.FIGURE.match, output.splitlines()) if match]


def assert_in_bracket(figure: float, expected: float):
    assert figure <= expected <= figure * BRACKET


def toggle_raws(folder: Path) -> list:
    return sorted(folder.glob("toggle_*.raw"), key=lambda path: int(path.stem.split("_")[1]))


@pytest.fixture(scope="module")
def rc_runs(tmp_path_factory):
    runs = {}
    for tau in (1e-9, 2e-9):
        folder = tmp_path_factory.mktemp(f"rc_{tau:g}")
        runs[tau] = (simulate("lsup_x1.sp", STAND_IN, folder, tau=tau, inverted=0), folder)
    return runs


# The toggle search against the hand calculation

def test_bracket_is_within_one_percent():
    assert BRACKET < 1.01


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_rc_rate_matches_hand_calculation(rc_runs, tau):
    output, _ = rc_runs[tau]

    assert_in_bracket(toggle_mhz(output), hand_mhz(tau))


def test_doubled_tau_halves_the_rate(rc_runs):
    ratio = toggle_mhz(rc_runs[2e-9][0]) / toggle_mhz(rc_runs[1e-9][0])

    assert 0.5 / BRACKET <= ratio <= 0.5 * BRACKET


def test_inverting_output_gives_the_same_rate(tmp_path):
    # the low level now comes from the hold with A high
    output = simulate("lsup_x1.sp", STAND_IN, tmp_path, tau=1e-9, inverted=1)

    assert_in_bracket(toggle_mhz(output), hand_mhz(1e-9))


def test_each_step_writes_its_raw_with_nothing_settled(rc_runs):
    _, folder = rc_runs[1e-9]
    raws = toggle_raws(folder)

    assert [path.name for path in raws] == [f"toggle_{step}.raw" for step in range(STEPS)]
    for path in raws:
        assert not np.any(read_raw(path, ["settled"])["settled"])


def test_raws_hold_only_the_circuit_and_settled(rc_runs):
    _, folder = rc_runs[1e-9]

    for path in [folder / "cycle.raw", *toggle_raws(folder)]:
        names = read_raw(path)
        assert all(name in ("time", "settled") or name[:2] in ("v(", "i(") for name in names)


def test_only_toggle_mhz_is_printed(rc_runs):
    output, _ = rc_runs[1e-9]

    assert printed_names(output) == ["toggle_mhz"]


# The lowest frequency

def test_rate_just_above_the_lowest_is_found(tmp_path):
    tau = 2.23e-9
    assert hand_mhz(tau) > LOWEST_MHZ * 1.02

    assert_in_bracket(toggle_mhz(simulate("lsup_x1.sp", STAND_IN, tmp_path, tau=tau, inverted=0)), hand_mhz(tau))


@pytest.mark.parametrize("tau", [2.33e-9, 10e-9])
def test_output_short_of_its_swing_at_the_lowest_gives_no_figure(tmp_path, tau):
    assert hand_mhz(tau) < LOWEST_MHZ / 1.02
    output = simulate("lsup_x1.sp", STAND_IN, tmp_path, tau=tau, inverted=0)

    with pytest.raises(spice.SimulationError):
        toggle_mhz(output)
    assert "does not reach 10% and 90%" in output
    assert [path.name for path in toggle_raws(tmp_path)] == ["toggle_0.raw"]


# The output's swing at 10 MHz

def test_swing_just_above_the_floor_gives_a_figure(tmp_path):
    # X follows A within 10 ps, so every step passes and the figure is the search's top
    output = simulate("lsup_x1.sp", SMALL_SWING, tmp_path, swing=0.11)

    assert toggle_mhz(output) == pytest.approx(HIGHEST_MHZ / BRACKET, rel=1e-5)
    assert "toggle_mhz is a lower bound" in output


@pytest.mark.parametrize("swing", [0.09, 0.0])
def test_swing_below_the_floor_gives_no_figure(tmp_path, swing):
    output = simulate("lsup_x1.sp", SMALL_SWING, tmp_path, swing=swing)

    with pytest.raises(spice.SimulationError):
        toggle_mhz(output)
    assert "less than 100 mV" in output


# Transients that ngspice stops short

def test_toggle_step_stopped_short_gives_no_figure(tmp_path):
    output = simulate("lsup_x1.sp", JUMP, tmp_path, jump=0.2)

    assert "stopped short" in output
    assert printed_names(output) == []
    assert 0 < len(toggle_raws(tmp_path)) < STEPS


def test_cycle_stopped_short_gives_no_figure(tmp_path):
    output = simulate("lsup_x1.sp", JUMP, tmp_path, jump=1.0)

    assert "no cycle" in output
    assert printed_names(output) == []
    assert not (tmp_path / "cycle.raw").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        simulate("lsup_x1.sp", tmp_path / "none.spice", tmp_path)


# The 10 MHz cycle

def test_cycle_has_two_edges_each_way_after_the_first_hold(rc_runs):
    _, folder = rc_runs[1e-9]
    waves = read_raw(folder / "cycle.raw", ["time", "v(a)"])
    high = waves["v(a)"] > TYPICAL["vdd"] / 2
    changes = np.flatnonzero(np.diff(high.astype(int)))
    crossings_ns = waves["time"][changes] * 1e9

    assert high[0]
    assert crossings_ns == pytest.approx(CYCLE_EDGES_NS, abs=0.2)


def test_settled_covers_the_last_tenth_of_each_hold(rc_runs):
    _, folder = rc_runs[1e-9]
    waves = read_raw(folder / "cycle.raw", ["time", "v(a)", "settled"])
    times, settled = waves["time"] * 1e9, waves["settled"] > 0.5
    starts = np.flatnonzero(np.diff(settled.astype(int)) == 1) + 1
    ends = np.flatnonzero(np.diff(settled.astype(int)) == -1)
    ends = np.append(ends, len(times) - 1) if settled[-1] else ends
    holds_ns = np.diff([0, *CYCLE_EDGES_NS, CYCLE_STOP_NS])

    assert set(np.unique(waves["settled"])) == {0.0, 1.0}
    assert times[ends] == pytest.approx(CYCLE_EDGES_NS + [CYCLE_STOP_NS], abs=1e-6)
    # a sample lies up to 100 ps after each window opens
    assert times[ends] - times[starts] == pytest.approx(0.1 * holds_ns, abs=0.11)
    for index, (start, end) in enumerate(zip(starts, ends)):
        rail = TYPICAL["vdd"] if index % 2 == 0 else 0.0
        assert waves["v(a)"][start:end + 1] == pytest.approx(rail, abs=0.005)


# The extracted cells, as signoff runs them

@pytest.fixture(scope="module", params=[
    ("lsup_x1.sp", "LSUP_X1", ["v(x)", "i(vvdd)", "i(vvddh)", "v(xdut.latch)", "v(xdut.latch_n)"]),
    ("isolo_x1.sp", "ISOLO_X1", ["v(x)", "i(vvdd)", "v(xdut.nand)"]),
], ids=["LSUP_X1", "ISOLO_X1"])
def extracted_run(request, tmp_path_factory):
    deck, cell, traces = request.param
    folder = tmp_path_factory.mktemp(cell)
    start = time.monotonic()
    output = simulate(deck, EXTRACTED / f"{cell}.spice", folder)
    return output, folder, time.monotonic() - start, traces


def test_extracted_cell_runs_in_time(extracted_run):
    output, _, seconds, _ = extracted_run

    assert LOWEST_MHZ <= toggle_mhz(output) < HIGHEST_MHZ / BRACKET
    assert printed_names(output) == ["toggle_mhz"]
    assert seconds < RUN_LIMIT_S


def test_extracted_cycle_holds_every_trace_and_settled(extracted_run):
    _, folder, _, traces = extracted_run
    waves = read_raw(folder / "cycle.raw", ["time", "v(a)", "settled", *traces])

    assert set(np.unique(waves["settled"])) == {0.0, 1.0}


def test_extracted_toggle_raws_hold_settled(extracted_run):
    _, folder, _, traces = extracted_run
    raws = toggle_raws(folder)

    assert len(raws) == STEPS
    for path in raws:
        assert not np.any(read_raw(path, ["settled", *traces])["settled"])


# The kit's cells for the datasheet

KIT = {
    "kit_inv_1.sp": ("sg13g2_stdcell", "sg13g2_stdcell.spice", ["v(y)", "i(vvdd)"]),
    "kit_levelup.sp": ("sg13g2_io", "sg13g2_io.spi", ["v(x)", "i(vvdd)", "i(vvddh)", "v(xdut.lvld_n)"]),
}


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    runs = {}
    for deck, (library, name, _) in KIT.items():
        folder = tmp_path_factory.mktemp(Path(deck).stem)
        runs[deck] = (simulate(deck, kit_netlist(library, name), folder), folder)
    return runs


@pytest.mark.parametrize("deck", list(KIT))
def test_kit_deck_runs(kit_runs, deck):
    output, folder = kit_runs[deck]
    traces = KIT[deck][2]

    assert toggle_mhz(output) >= LOWEST_MHZ
    assert set(np.unique(read_raw(folder / "cycle.raw", ["settled", *traces])["settled"])) == {0.0, 1.0}
    assert len(toggle_raws(folder)) == STEPS


@pytest.mark.xfail(strict=True, reason="sg13g2_inv_1 still completes its swing at 4.96 GHz, the highest step that "
                                       "100 ps input edges allow, so its figure is a lower bound only")
def test_kit_inverter_rate_lies_inside_the_search(kit_runs):
    output, _ = kit_runs["kit_inv_1.sp"]

    assert "toggle_mhz is a lower bound" not in output


# The decks' shared part

def test_decks_share_their_control_lines():
    def shared(deck):
        text = (BENCHES / deck).read_text().replace("v(y)", "v(x)")
        return text[text.index("* The lines from here on"):]

    decks = ["lsup_x1.sp", "isolo_x1.sp", "kit_inv_1.sp", "kit_levelup.sp"]
    assert all(shared(deck) == shared(decks[0]) for deck in decks[1:])
    assert re.search(r"^\.option reltol=1e-4$", shared(decks[0]), re.MULTILINE)
    transients = re.findall(r"^\s*tran .*$", shared(decks[0]), re.MULTILINE)
    assert len(transients) == 2 and all(line.endswith(" 0 100p") for line in transients)
