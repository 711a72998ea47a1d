"""Figures of one cell from the 10 MHz transient of its bench.

The bench drives the cell's input with a square wave and writes every vector to
cycle.raw. We find the input's edges in its own trace, take the holds between
them, and measure the delays, transitions, settled levels and the energy of one
period. Every level is a share of the pin's own swing. Static currents come from
the bench's two operating points, with the input held low and held high.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waves import read_raw

# Shares of a hold and of a pin's own swing
SETTLED_SHARE = 0.1
EDGE_SHARE = 0.5
DELAY_SHARE = 0.9
TRANSITION_SHARES = (0.1, 0.9)

# A pin that swings less than this at an edge has not switched
MIN_SWING_V = 0.1

# Fewest samples in a settled window
WINDOW_SAMPLES = 2

# The input holds while it is within this share of its range from its level
HOLD_BAND = 0.01

# At an operating point the input lies within this share of the first supply from its rail
OPERATING_SHARE = 0.1


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Supply:
    name: str
    voltage: str
    current: str


@dataclass(frozen=True)
class Cell:
    input: str
    output: str
    complement: str | None
    supplies: tuple


VDD = Supply("vdd", "v(vdd)", "i(vvdd)")
VDDH = Supply("vddh", "v(vddh)", "i(vvddh)")

CELLS = {
    "LSUP_X1": Cell("v(a)", "v(x)", "v(xdut.latch_n)", (VDD, VDDH)),
    "ISOLO_X1": Cell("v(a)", "v(x)", None, (VDD,)),
    "sg13g2_inv_1": Cell("v(a)", "v(y)", None, (VDD,)),
    "sg13g2_LevelUp": Cell("v(a)", "v(x)", None, (VDD, VDDH)),
}


@dataclass(frozen=True)
class Hold:
    start: float
    stop: float

    @property
    def window(self) -> tuple:
        return self.stop - SETTLED_SHARE * (self.stop - self.start), self.stop


@dataclass(frozen=True)
class Edge:
    """A pin's move from its level in one hold to its level in the next, with the times at
    which it stays past each asked share of that swing."""
    rising: bool
    level_before: float
    level_after: float
    times: dict


# Waveform steps

def integral(time, wave, start, stop, name) -> tuple:
    """Integral of the wave over the samples from start to stop, and the time they span. The
    ends are samples, never interpolated, because ngspice's trapezoidal integration lets a
    capacitor's current alternate in sign from step to step, and only whole steps sum to its charge."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < WINDOW_SAMPLES or time[inside][-1] <= time[inside][0]:
        raise MeasureError(f"{name} has {np.count_nonzero(inside)} samples "
                           f"from {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")
    times = time[inside]
    return float(np.trapezoid(wave[inside], times)), float(times[-1] - times[0])


def settled(time, wave, hold, name) -> float:
    """Mean of the wave over the last tenth of the hold."""
    area, span = integral(time, wave, *hold.window, name)
    return area / span


def stays_past(time, wave, level, rising, start, stop, name) -> float:
    """Time from which the wave stays past the level until stop, searched from start."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left"))
    if last >= len(time):
        raise MeasureError(f"{name} ends before {stop * 1e9:.3f} ns")
    segment = wave[first:last + 1]
    past = segment >= level if rising else segment <= level
    direction = "rise" if rising else "fall"
    if not past[-1]:
        raise MeasureError(f"{name} does not {direction} past {level:.4g} V "
                           f"before {stop * 1e9:.3f} ns, where its settled window begins")
    short = np.nonzero(~past)[0]
    if len(short) == 0:
        raise MeasureError(f"{name} is past {level:.4g} V already at {start * 1e9:.3f} ns")
    k = first + int(short[-1])
    reached = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
    if reached > stop:
        raise MeasureError(f"{name} does not {direction} past {level:.4g} V "
                           f"before {stop * 1e9:.3f} ns, where its settled window begins")
    return float(reached)


def edge(time, wave, before, after, shares, name) -> Edge:
    """The pin's edge between two holds. Each share is searched from the settled window of
    the hold before and must be reached before the settled window of the hold after."""
    level_before = settled(time, wave, before, name)
    level_after = settled(time, wave, after, name)
    swing = level_after - level_before
    if abs(swing) < MIN_SWING_V:
        raise MeasureError(f"{name} moves from {level_before:.4g} V to {level_after:.4g} V at the input edge "
                           f"after {before.stop * 1e9:.3f} ns, less than {MIN_SWING_V} V")
    rising = swing > 0
    times = {share: stays_past(time, wave, level_before + share * swing, rising,
                               before.window[0], after.window[0], name)
             for share in shares}
    return Edge(rising, level_before, level_after, times)


def crossings(time, wave, name) -> list:
    """Times and directions of the input's crossings of the middle of its range."""
    low, high = float(np.min(wave)), float(np.max(wave))
    if high - low < MIN_SWING_V:
        raise MeasureError(f"{name} swings {high - low:.4g} V, less than {MIN_SWING_V} V")
    level = (low + high) / 2
    above = wave >= level
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        crossed = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
        found.append((float(crossed), bool(above[k + 1])))
    return found


def band(time, wave, start, stop, width, name) -> tuple:
    """First and last sample between two crossings at which the input is within the width of
    its level."""
    level = settled(time, wave, Hold(start, stop), name)
    inside = np.nonzero((time >= start) & (time <= stop) & (np.abs(wave - level) <= width))[0]
    if len(inside) < 2:
        raise MeasureError(f"{name} is not within {width:.4g} V of {level:.4g} V "
                           f"between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return float(time[inside[0]]), float(time[inside[-1]])


def last_period(time, wave, name) -> tuple:
    """Holds of the last full input period, from a rising edge to the next: the input-low hold
    before it, then its input-high and input-low holds. The stretch before the first edge
    counts as a hold, the stretch after the last does not."""
    edges = crossings(time, wave, name)
    width = HOLD_BAND * (float(np.max(wave)) - float(np.min(wave)))
    for k in range(len(edges) - 3, -1, -1):
        if edges[k][1]:
            bounds = [edges[k - 1][0] if k > 0 else float(time[0])] + [edges[k + j][0] for j in range(3)]
            spans = [band(time, wave, bounds[j], bounds[j + 1], width, name) for j in range(3)]

            # Each hold ends an edge's length before the input leaves its band, because the
            # input's first move inside the band already draws current from the cell's supplies
            length = max(spans[1][0] - spans[0][1], spans[2][0] - spans[1][1])
            holds = tuple(Hold(first, last - length) for first, last in spans)
            for hold in holds:
                if hold.stop <= hold.start:
                    raise MeasureError(f"{name} holds for less than its edges' {length * 1e9:.3f} ns "
                                       f"after {hold.start * 1e9:.3f} ns")
            return holds
    raise MeasureError(f"{name} has {len(edges)} edges, and no rising edge with a falling and "
                       f"a rising edge after it and a hold before it")


# Figures

def measure(cell: str, raw: Path) -> dict:
    """Figures of the cell's transient in the raw file."""
    if cell not in CELLS:
        raise MeasureError(f"no cell {cell} in the measurement table")
    pins = CELLS[cell]
    names = ["time", pins.input, pins.output]
    if pins.complement:
        names.append(pins.complement)
    for supply in pins.supplies:
        names += [supply.voltage, supply.current]
    waves = read_raw(raw, names)
    time = waves["time"]
    for name, wave in waves.items():
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name} in {raw} has a value that is no finite number")
    if len(time) < 2:
        raise MeasureError(f"{raw} holds {len(time)} time points")

    # Edges of the last full period: d1 and d3 at the rising input edge that starts it, d2 and d4
    # at the falling input edge inside it
    low_before, high, low = last_period(time, waves[pins.input], pins.input)
    input_rise = edge(time, waves[pins.input], low_before, high, [EDGE_SHARE], pins.input)
    input_fall = edge(time, waves[pins.input], high, low, [EDGE_SHARE], pins.input)
    if not input_rise.rising or input_fall.rising:
        raise MeasureError(f"{pins.input} settles against the direction of its edges")
    rise_at = input_rise.times[EDGE_SHARE]
    fall_at = input_fall.times[EDGE_SHARE]
    figures = {}

    # Delays
    shares = [DELAY_SHARE, *TRANSITION_SHARES]
    output_edges = (edge(time, waves[pins.output], low_before, high, shares, pins.output),
                    edge(time, waves[pins.output], high, low, shares, pins.output))
    figures["d1_ns"] = (output_edges[0].times[DELAY_SHARE] - rise_at) * 1e9
    figures["d2_ns"] = (output_edges[1].times[DELAY_SHARE] - fall_at) * 1e9
    if pins.complement:
        wave = waves[pins.complement]
        figures["d3_ns"] = (edge(time, wave, low_before, high, [DELAY_SHARE], pins.complement)
                            .times[DELAY_SHARE] - rise_at) * 1e9
        figures["d4_ns"] = (edge(time, wave, high, low, [DELAY_SHARE], pins.complement)
                            .times[DELAY_SHARE] - fall_at) * 1e9

    # Transitions
    if output_edges[0].rising == output_edges[1].rising:
        raise MeasureError(f"{pins.output} moves the same way at both input edges")
    rise, fall = output_edges if output_edges[0].rising else output_edges[::-1]
    low_share, high_share = TRANSITION_SHARES
    figures["rise_ns"] = (rise.times[high_share] - rise.times[low_share]) * 1e9
    figures["fall_ns"] = (fall.times[high_share] - fall.times[low_share]) * 1e9

    # Settled output levels in the period's two holds
    figures["low_v"] = fall.level_after
    figures["high_v"] = rise.level_after

    # Energy of one period, from the end of the hold before a rising edge to the same point
    # before the next one
    power = sum(-waves[supply.voltage] * waves[supply.current] for supply in pins.supplies)
    figures["energy_pj"] = integral(time, power, low_before.stop, low.stop, "power")[0] * 1e12
    return figures


def static_currents(cell: str, folder: Path) -> dict:
    """Current drawn from each supply at the operating points a_low.op and a_high.op, in nA, and
    the larger of the two. Each point's input must sit at its named rail."""
    if cell not in CELLS:
        raise MeasureError(f"no cell {cell} in the measurement table")
    pins = CELLS[cell]
    names = [pins.input] + [supply.voltage for supply in pins.supplies] + [supply.current for supply in pins.supplies]
    points = {state: read_raw(folder / f"{state}.op", names) for state in ("a_low", "a_high")}
    rail = float(points["a_high"][pins.supplies[0].voltage][0])
    low = float(points["a_low"][pins.input][0])
    high = float(points["a_high"][pins.input][0])
    if low > OPERATING_SHARE * rail or high < (1 - OPERATING_SHARE) * rail:
        raise MeasureError(f"{pins.input} is at {low:.4g} V in a_low.op and {high:.4g} V in a_high.op, "
                           f"against a first supply of {rail:.4g} V")

    # Drawn current positive, as ngspice gives the current into a source
    figures = {}
    for supply in pins.supplies:
        a_low = -float(points["a_low"][supply.current][0]) * 1e9
        a_high = -float(points["a_high"][supply.current][0]) * 1e9
        figures[f"static_na_{supply.name}_a_low"] = a_low
        figures[f"static_na_{supply.name}_a_high"] = a_high
        figures[f"static_na_{supply.name}"] = max(a_low, a_high)
    return figures


def main(cell: str, raw: Path) -> int:
    """Prints the figures of the cycle in raw and of the operating points beside it."""
    figures = measure(cell, raw) | static_currents(cell, raw.parent)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
