"""Figures of LSUP_X1's supply-sequence bench from its eight transients.

The bench runs four supply sequences, each with A high and with A low, and writes each transient
to its own raw file with a settled vector. X must settle at the level that A calls for at the end
of every transient. The static currents are the largest mean supply currents in any settled
window, and the oxide stress comes from the stress monitor over the same eight files.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import stress
from .waves import read_raw

SEQUENCES = ("vddh_first", "vdd_first", "vdd_drop", "together")
LEVELS = ("high", "low")
TRANSIENTS = tuple(f"{sequence}_a_{level}" for sequence in SEQUENCES for level in LEVELS)

SUPPLIES = {"vdd": "i(vvdd)", "vddh": "i(vvddh)"}
TRACES = ["time", "settled", "v(a)", "v(x)", "v(vdd)", "v(vddh)", *SUPPLIES.values()]

# X must settle within this share of VDDH from the level that A calls for
FOLLOW_SHARE = 0.1

# A must lie within this share of VDD from the rail that its transient is named for
INPUT_SHARE = 0.1

# Fewest samples in a settled window
WINDOW_SAMPLES = 2


class SequenceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Window:
    """A settled window of one transient, with the mean current that each supply delivers, in nA."""
    transient: str
    start: float
    stop: float
    drawn_na: dict

    def words(self, supply: str) -> str:
        drawn = self.drawn_na[supply]
        way = "delivers" if drawn >= 0 else "sinks"
        return (f"{supply.upper()} {way} {abs(drawn):.4g} nA from {self.start * 1e9:.6g} ns "
                f"to {self.stop * 1e9:.6g} ns in {self.transient}.raw")


@dataclass
class Report:
    windows: list
    misses: list

    @property
    def x_follows(self) -> int:
        return 0 if self.misses else 1

    def largest(self, supply: str) -> Window:
        return max(self.windows, key=lambda window: abs(window.drawn_na[supply]))

    def figures(self) -> dict:
        # The magnitude is taken, because a supply held at 0 V can sink a little current from
        # the other supply through the cell, and a static limit bounds the current either way
        figures = {"x_follows": self.x_follows}
        for supply in SUPPLIES:
            figures[f"static_na_{supply}"] = abs(self.largest(supply).drawn_na[supply])
        return figures

    def lines(self) -> list:
        lines = [f"{name} = {value:.6g}" for name, value in self.figures().items()]
        if self.misses:
            lines.append(f"X does not follow A: {self.misses[0]}")
        lines += [f"largest static current: {self.largest(supply).words(supply)}" for supply in SUPPLIES]
        return lines


# Waveform steps

def settled_windows(time, settled, name) -> list:
    """First and last sample of each run of settled points."""
    if not np.all((settled == 0) | (settled == 1)):
        raise SequenceError(f"{name} has a settled vector that is not 0 or 1 everywhere")
    marked = np.concatenate(([0], (settled == 1).astype(np.int8), [0]))
    changes = np.flatnonzero(np.diff(marked))
    spans = list(zip(changes[::2], changes[1::2] - 1))
    if not spans:
        raise SequenceError(f"{name} has no settled window")
    for first, last in spans:
        if last + 1 - first < WINDOW_SAMPLES or time[last] <= time[first]:
            raise SequenceError(f"{name} has a settled window of {last + 1 - first} samples "
                                f"at {time[first] * 1e9:.6g} ns")
    return spans


def mean(time, wave, first, last) -> float:
    """Mean of the wave from sample first to sample last. The ends are samples, never
    interpolated, because ngspice's trapezoidal integration lets a capacitor's current
    alternate in sign from step to step, and only whole steps sum to its charge."""
    span = slice(first, last + 1)
    return float(np.trapezoid(wave[span], time[span]) / (time[last] - time[first]))


def read(folder: Path, transient: str) -> dict:
    path = Path(folder) / f"{transient}.raw"
    waves = read_raw(path, TRACES)
    for name, wave in waves.items():
        if not np.all(np.isfinite(wave)):
            raise SequenceError(f"{name} in {path} has a value that is no finite number")
    return waves


def follows(waves: dict, transient: str, final: tuple) -> str | None:
    """Why X misses the level that A calls for in the transient's final window, or None."""
    time = waves["time"]
    first, last = final
    vdd = mean(time, waves["v(vdd)"], first, last)
    vddh = mean(time, waves["v(vddh)"], first, last)
    high = transient.endswith("_a_high")

    # A transient whose A is not at its named rail would be judged against the wrong level
    rail = vdd if high else 0.0
    input_level = mean(time, waves["v(a)"], first, last)
    if abs(input_level - rail) > INPUT_SHARE * abs(vdd):
        raise SequenceError(f"A settles at {input_level:.4g} V in {transient}.raw, "
                            f"against the {rail:.4g} V its name calls for")

    target = vddh if high else 0.0
    distance = np.abs(waves["v(x)"][first:last + 1] - target)
    worst = int(np.argmax(distance))
    if distance[worst] <= FOLLOW_SHARE * abs(vddh):
        return None
    return (f"X lies {distance[worst]:.4g} V from the {target:.4g} V that A {'high' if high else 'low'} "
            f"calls for at {time[first + worst] * 1e9:.6g} ns in {transient}.raw, "
            f"more than {FOLLOW_SHARE:.0%} of VDDH at {vddh:.4g} V")


# Figures

def report(folder: Path) -> Report:
    """Windows and misses of the eight transients in the run folder, in the deck's order."""
    windows = []
    misses = []
    for transient in TRANSIENTS:
        waves = read(folder, transient)
        time = waves["time"]
        spans = settled_windows(time, waves["settled"], f"{transient}.raw")
        if spans[-1][1] != len(time) - 1:
            raise SequenceError(f"{transient}.raw has no settled window at its end, "
                                f"where the final hold must be")

        # Drawn current positive, as ngspice gives the current into a source
        for first, last in spans:
            drawn = {supply: -mean(time, waves[trace], first, last) * 1e9 for supply, trace in SUPPLIES.items()}
            windows.append(Window(transient, float(time[first]), float(time[last]), drawn))

        miss = follows(waves, transient, spans[-1])
        if miss:
            misses.append(miss)
    return Report(windows, misses)


def measure(folder: Path) -> dict:
    """x_follows, static_na_vdd and static_na_vddh of the run folder."""
    return report(folder).figures()


def raws(folder: Path) -> list:
    return [Path(folder) / f"{transient}.raw" for transient in TRANSIENTS]


def main(folder: Path) -> int:
    """Prints the bench's figures, then the stress figures of the eight transients."""
    for line in report(folder).lines():
        print(line)
    return stress.main(Path(folder) / "run.sp", raws(folder))
