"""Second way of the figures in lib/polsh_typ.lib.

Each kind of Liberty figure is worked out again at one table point by decks of
our own, written apart from polsh.characterise, which share with it only the
runner in polsh.spice, the kit's models and the extracted netlist. Crossings and
integrals are taken in Python from what ngspice writes. Each tolerance is tight
enough that a factor of 2, a swapped edge or a swapped state falls outside it.
"""

import math
import re
from dataclasses import dataclass
from itertools import combinations, product
from pathlib import Path

import numpy as np
import pytest

from polsh import liberty, spice, verilog

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "polsh_typ.lib"
EXTRACTED = ROOT / "build" / "extracted"

# Typical corner
MODEL_SECTIONS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                  ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))
TEMPERATURE = 27
VOLTS = {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}

# Table point of every comparison, the third slew and the third load. The Verilog
# specify delays are the entries at the same point.
POINT = (2, 2)
SLEW_NS = 0.15
LOAD_PF = 0.008

# Tolerances, as shares of the second way's figure
TIMING_TOLERANCE = 0.03
CAPACITANCE_TOLERANCE = 0.05
LEAKAGE_TOLERANCE = 0.005
ENERGY_TOLERANCE = 0.03

# Slews are 20 to 80% of a pin's own supply, and delays run from 50 to 50%
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Transient: the first input edge, the window after each edge and the largest step. The run
# goes on a little past the last window, so that the window's end lies inside the samples.
FIRST_EDGE_NS = 0.5
WINDOW_NS = 5.0
STEP_NS = 0.002
PAST_NS = 0.1

# An output must lie within this share of its swing from the rail it is meant to hold
SETTLED = 0.02

# Input admittance: a first grid of DC input levels from 0 to the input's supply, whose
# steps are split, into at most SPLIT pieces, wherever some node of the cell moves by more
# than NODE_STEP_V. A latch that flips in DC moves its nodes by a whole swing however
# close the levels lie, so no step shorter than SMALLEST_STEP_V is split.
ADMITTANCE_LEVELS = 121
NODE_STEP_V = 0.02
SPLIT = 16
SMALLEST_STEP_V = 1e-4
REFINEMENTS = 8
FREQUENCY_HZ = 1e6


class SecondWayError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: tuple
    supplies: tuple
    function: object

    @property
    def output_pin(self) -> str:
        return self.output[0]

    def level(self, pin: str) -> float:
        """The high level of a signal pin: its own supply's voltage."""
        levels = dict(self.inputs) | dict([self.output])
        return VOLTS[levels[pin]]

    def input_pins(self) -> list:
        return [pin for pin, _ in self.inputs]

    def states(self) -> list:
        return [dict(zip(self.input_pins(), values)) for values in product((False, True), repeat=len(self.inputs))]


@dataclass(frozen=True)
class Arc:
    cell: Cell
    pin: str
    side: tuple
    sense: str

    def state(self, value: bool) -> dict:
        return {**dict(self.side), self.pin: value}


LSUP_X1 = Cell("LSUP_X1", inputs=(("A", "VDD"),), output=("X", "VDDH"), supplies=("VDD", "VDDH", "VSS"),
               function=lambda state: state["A"])
ISOLO_X1 = Cell("ISOLO_X1", inputs=(("A", "VDD"), ("ISO", "VDD")), output=("X", "VDD"), supplies=("VDD", "VSS"),
                function=lambda state: state["A"] and not state["ISO"])

# A cell is added with its Cell and one entry for each of its arcs
CELLS = [pytest.param(LSUP_X1, id="LSUP_X1"), pytest.param(ISOLO_X1, id="ISOLO_X1")]
ARCS = [pytest.param(Arc(LSUP_X1, "A", (), "positive_unate"), id="LSUP_X1_A"),
        pytest.param(Arc(ISOLO_X1, "A", (("ISO", False),), "positive_unate"), id="ISOLO_X1_A"),
        pytest.param(Arc(ISOLO_X1, "ISO", (("A", True),), "negative_unate"), id="ISOLO_X1_ISO")]


# Comparisons

def agrees(value: float, reference: float, tolerance: float) -> bool:
    return abs(value - reference) <= tolerance * abs(reference)


def separated(first: float, second: float, tolerance: float) -> bool:
    """Two figures lie so far apart that swapping them would break a comparison at this tolerance."""
    return abs(first - second) > 2 * tolerance * max(abs(first), abs(second))


def settled(value: float, target: float, swing: float) -> bool:
    return abs(value - target) <= SETTLED * swing


# Netlist and decks

def netlist(cell: Cell, folder: Path = EXTRACTED) -> tuple:
    """The extracted netlist of the cell and its port order."""
    path = Path(folder) / f"{cell.name}.spice"
    if not path.is_file():
        raise SecondWayError(f"no {path}; run signoff extract signoff/polsh.toml {cell.name} first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell.name:
            ports = words[2:]
            expected = [*cell.input_pins(), cell.output_pin, *cell.supplies]
            if sorted(ports) != sorted(expected):
                raise SecondWayError(f"{path}: ports {ports}, expected {expected} in some order")
            return path, ports
    raise SecondWayError(f"{path}: no subcircuit {cell.name}")


def circuit(cell: Cell, title: str) -> list:
    """Title, typical models, supplies and the cell, whose nets are its port names in lower case."""
    path, ports = netlist(cell)
    models = spice.kit() / "libs.tech" / "ngspice" / "models"
    lines = [title, *(f".lib {models / name} {section}" for name, section in MODEL_SECTIONS),
             f".temp {TEMPERATURE}", f".include {path.resolve()}"]
    lines += [f"vsupply_{supply.lower()} {supply.lower()} 0 {VOLTS[supply]}" for supply in cell.supplies]
    lines.append(f"xcell {' '.join(port.lower() for port in ports)} {cell.name}")
    return lines


def held(cell: Cell, state: dict) -> list:
    return [f"vhold_{pin.lower()} {pin.lower()} 0 {cell.level(pin) if value else 0}" for pin, value in state.items()]


def ramp_ns() -> float:
    return SLEW_NS / (SLEW_HIGH - SLEW_LOW)


def edge_starts_ns() -> tuple:
    return FIRST_EDGE_NS, FIRST_EDGE_NS + WINDOW_NS


def transient_deck(arc: Arc) -> str:
    """One input cycle, rising from a DC start and falling one window later, with the point's load."""
    cell = arc.cell
    pin, output = arc.pin.lower(), cell.output_pin.lower()
    swing = cell.level(arc.pin)
    first, second = edge_starts_ns()
    ramp = ramp_ns()
    drive = (f"vdrive_{pin} {pin} 0 PWL(0 0 {first}n 0 {first + ramp:.6g}n {swing} "
             f"{second}n {swing} {second + ramp:.6g}n 0)")
    currents = " ".join(f"i(vsupply_{supply.lower()})" for supply in cell.supplies)
    lines = [*circuit(cell, f"{cell.name} {arc.pin} one input cycle"), *held(cell, dict(arc.side)), drive,
             f"cload {output} 0 {LOAD_PF}p",
             ".control", "set num_threads=1", f"tran {STEP_NS}n {second + WINDOW_NS + PAST_NS}n 0 {STEP_NS}n",
             "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt v({pin}) v({output}) {currents}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def admittance_deck(arc: Arc, levels: list) -> str:
    """The operating point and the input's small-signal admittance at each DC input level, the side
    inputs held."""
    cell = arc.cell
    pin = arc.pin.lower()
    lines = [*circuit(cell, f"{cell.name} {arc.pin} input admittance"), *held(cell, dict(arc.side)),
             f"vdrive_{pin} {pin} 0 DC 0 AC 1", f"cload {cell.output_pin.lower()} 0 {LOAD_PF}p",
             ".control", "set num_threads=1", f"foreach level {' '.join(f'{level:.9g}' for level in levels)}",
             f"  alter vdrive_{pin} dc = $level", "  op", "  echo admittance_level $level", "  print all",
             f"  ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
             f"  let capacitance = -imag(i(vdrive_{pin})) / (2 * pi * real(frequency))",
             "  echo admittance_capacitance $level $&capacitance", "  destroy all", "end",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell: Cell, state: dict) -> str:
    names = [f"vsupply_{supply.lower()}" for supply in cell.supplies] + [f"vhold_{pin.lower()}" for pin in state]
    lines = [*circuit(cell, f"{cell.name} leakage"), *held(cell, state),
             ".control", "set num_threads=1", "set numdgt=10", "op"]
    for name in names:
        lines += [f"let delivered_{name} = -i({name})", f"print delivered_{name}"]
    lines += [f"let level_{cell.output_pin.lower()} = v({cell.output_pin.lower()})",
              f"print level_{cell.output_pin.lower()}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Reading what ngspice wrote

def read_waves(path: Path, names: list) -> dict:
    """Columns of a wrdata file with a single time scale and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise SecondWayError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise SecondWayError(f"{path}: no header of vector names starting with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise SecondWayError(f"{path}: no {', '.join(missing)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SecondWayError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SecondWayError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise SecondWayError(f"{path}: a value is not finite or the time runs backwards")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def admittance_points(output: str, levels: list) -> dict:
    """Capacitance and node voltages at each DC level, keyed by level, from what the admittance deck
    prints."""
    found, voltages = {}, None
    for line in output.splitlines():
        words = line.split()
        try:
            if words[:1] == ["admittance_level"]:
                voltages = {}
            elif words[:1] == ["admittance_capacitance"]:
                level, value = float(words[1]), float(words[2])
                if len(words) != 3 or voltages is None or level in found:
                    raise SecondWayError(f"{line.strip()!r} is out of place")
                found[level] = (value, voltages)
                voltages = None
            elif voltages is not None and len(words) == 3 and words[1] == "=" and "#" not in words[0]:
                voltages[words[0]] = float(words[2])
        except (IndexError, ValueError) as error:
            raise SecondWayError(f"cannot read {line.strip()!r}") from error
    ordered = sorted(found)
    if len(ordered) != len(levels) or not np.allclose(ordered, sorted(levels), rtol=0, atol=1e-9):
        raise SecondWayError(f"{len(found)} admittance levels for {len(levels)} asked")
    names = {frozenset(node) for _, node in found.values()}
    if len(names) != 1 or not names.pop():
        raise SecondWayError("the levels have no node voltages or differing ones")
    if not all(math.isfinite(value) for value, node in found.values() for value in [value, *node.values()]):
        raise SecondWayError("a capacitance or node voltage is not finite")
    return found


def refined(points: dict) -> list:
    """New levels inside each step across which some node moves by more than NODE_STEP_V."""
    levels = sorted(points)
    found = []
    for low, high in zip(levels, levels[1:]):
        before, after = points[low][1], points[high][1]
        jump = max(abs(after[node] - before[node]) for node in before)
        if jump > NODE_STEP_V and high - low > SMALLEST_STEP_V:
            pieces = min(math.ceil(jump / NODE_STEP_V), SPLIT)
            found += np.linspace(low, high, pieces + 1)[1:-1].tolist()
    return found


# Measurements

def crossing(time: np.ndarray, wave: np.ndarray, level: float, after: float, rising: bool) -> float:
    """The first time from `after` on at which the wave passes the level in the given direction,
    interpolated between the two samples around it."""
    start = int(np.searchsorted(time, after))
    beyond = wave[start:] >= level if rising else wave[start:] <= level
    passes = np.nonzero(beyond[1:] & ~beyond[:-1])[0]
    if passes.size == 0:
        direction = "rising" if rising else "falling"
        raise SecondWayError(f"no {direction} crossing of {level:.4g} V after {after * 1e9:.4g} ns")
    index = start + int(passes[0]) + 1
    values, times = wave[index - 1:index + 1], time[index - 1:index + 1]
    if not rising:
        values, times = values[::-1], times[::-1]
    return float(np.interp(level, values, times))


def energy(time: np.ndarray, power: np.ndarray, start: float, end: float) -> float:
    """Trapezoidal integral of the power from start to end, which must lie inside the samples."""
    if not time[0] <= start < end <= time[-1]:
        raise SecondWayError(f"window {start:.4g} to {end:.4g} s lies outside {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(end, time, power)]))
    return float(np.trapezoid(values, times))


def leakage_power_nw(volts: dict, delivered: dict) -> float:
    """Sum over every source of its voltage times the current it delivers."""
    if not volts or sorted(volts) != sorted(delivered):
        raise SecondWayError(f"sources {sorted(volts)} and currents {sorted(delivered)} differ")
    return sum(volts[source] * delivered[source] for source in volts) * 1e9


def edge_figures(arc: Arc, waves: dict) -> dict:
    """Delay, slew and supply energy after each input edge, keyed 'rise' and 'fall' by the output's edge."""
    cell = arc.cell
    swing_in, swing_out = cell.level(arc.pin), cell.level(cell.output_pin)
    time, source, output = waves["time"], waves[f"v({arc.pin.lower()})"], waves[f"v({cell.output_pin.lower()})"]
    power = -sum(VOLTS[supply] * waves[f"i(vsupply_{supply.lower()})"] for supply in cell.supplies)
    positive = arc.sense == "positive_unate"
    if not settled(output[0], 0.0 if positive else swing_out, swing_out):
        raise SecondWayError(f"{cell.output_pin} starts at {output[0]:.3f} V")

    found = {}
    for start_ns, input_rises in zip(edge_starts_ns(), (True, False)):
        start, end = start_ns * 1e-9, (start_ns + WINDOW_NS) * 1e-9
        output_rises = input_rises == positive
        target = swing_out if output_rises else 0.0
        final = float(np.interp(end, time, output))
        if not settled(final, target, swing_out):
            raise SecondWayError(f"{cell.output_pin} ends the window at {final:.3f} V, not {target} V")
        input_half = crossing(time, source, swing_in / 2, start, input_rises)
        output_half = crossing(time, output, swing_out / 2, start, output_rises)
        low = crossing(time, output, SLEW_LOW * swing_out, start, output_rises)
        high = crossing(time, output, SLEW_HIGH * swing_out, start, output_rises)
        found["rise" if output_rises else "fall"] = {
            "delay_ns": (output_half - input_half) * 1e9, "slew_ns": abs(high - low) * 1e9,
            "energy_pj": energy(time, power, start, end) * 1e12, "state": arc.state(input_rises)}
    return found


class Simulations:
    """Our decks, each run once in its own folder and kept for every test of the module."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.found = {}

    def once(self, key: tuple, compute):
        if key not in self.found:
            self.found[key] = compute(self.folder / "_".join(str(part) for part in key))
        return self.found[key]

    def edges(self, arc: Arc) -> dict:
        def compute(folder):
            spice.run(transient_deck(arc), folder)
            names = [f"v({arc.pin.lower()})", f"v({arc.cell.output_pin.lower()})",
                     *(f"i(vsupply_{supply.lower()})" for supply in arc.cell.supplies)]
            return edge_figures(arc, read_waves(folder / "waves.txt", names))
        return self.once((arc.cell.name, arc.pin, state_name(dict(arc.side)), "transient"), compute)

    def capacitance_pf(self, arc: Arc) -> float:
        """Charge over swing from the small-signal capacitance integrated over the input's DC levels."""
        def compute(folder):
            swing = arc.cell.level(arc.pin)
            points = {}
            levels = np.linspace(0.0, swing, ADMITTANCE_LEVELS).tolist()
            for refinement in range(REFINEMENTS + 1):
                output = spice.run(admittance_deck(arc, levels), folder / f"refinement_{refinement}")
                points |= admittance_points(output, levels)
                levels = refined(points)
                if not levels:
                    break
            else:
                raise SecondWayError(f"{arc.cell.name} {arc.pin}: steps are left to split after "
                                     f"{REFINEMENTS} refinements")
            ordered = sorted(points)
            capacitance = [points[level][0] for level in ordered]
            return float(np.trapezoid(capacitance, ordered)) / swing * 1e12
        return self.once((arc.cell.name, arc.pin, state_name(dict(arc.side)), "admittance"), compute)

    def leakage_nw(self, cell: Cell, state: dict) -> float:
        def compute(folder):
            volts = {f"vsupply_{supply.lower()}": VOLTS[supply] for supply in cell.supplies}
            volts |= {f"vhold_{pin.lower()}": cell.level(pin) if value else 0.0 for pin, value in state.items()}
            level = f"level_{cell.output_pin.lower()}"
            printed = spice.figures(spice.run(leakage_deck(cell, state), folder),
                                    [f"delivered_{source}" for source in volts] + [level])
            swing = cell.level(cell.output_pin)
            target = swing if cell.function(state) else 0.0
            if not settled(printed[level], target, swing):
                raise SecondWayError(f"{cell.name} at {state}: {cell.output_pin} is {printed[level]:.3f} V")
            return leakage_power_nw(volts, {source: printed[f"delivered_{source}"] for source in volts})
        return self.once((cell.name, state_name(state), "leakage"), compute)


def state_name(state: dict) -> str:
    return "_".join(f"{pin}{int(value)}" for pin, value in state.items()) or "any"


@pytest.fixture(scope="module")
def simulations(tmp_path_factory):
    return Simulations(tmp_path_factory.mktemp("second_way"))


# Liberty

def cell_group(library_group: liberty.Group, cell: Cell) -> liberty.Group:
    return library_group.child("cell", cell.name)


def only(groups: list, what: str) -> liberty.Group:
    if len(groups) != 1:
        raise SecondWayError(f"{len(groups)} groups of {what}")
    return groups[0]


def timing_group(library_group: liberty.Group, arc: Arc) -> liberty.Group:
    pin = cell_group(library_group, arc.cell).child("pin", arc.cell.output_pin)
    return only([group for group in pin.children("timing") if group.attributes.get("related_pin") == arc.pin],
                f"timing from {arc.pin}")


def power_group(library_group: liberty.Group, arc: Arc) -> liberty.Group:
    pin = cell_group(library_group, arc.cell).child("pin", arc.cell.output_pin)
    return only([group for group in pin.children("internal_power")
                 if group.attributes.get("related_pin") == arc.pin], f"internal_power from {arc.pin}")


def table_entry(group: liberty.Group, kind: str) -> float:
    """A table's entry at our point, whose index must give our slew and load."""
    table = only(group.children(kind), kind)
    try:
        slews = [float(value) for value in table.complex["index_1"][0][0].split(",")]
        loads = [float(value) for value in table.complex["index_2"][0][0].split(",")]
        slew, load = slews[POINT[0]], loads[POINT[1]]
        value = liberty.values(table)[POINT[0]][POINT[1]]
    except (KeyError, IndexError, ValueError) as error:
        raise SecondWayError(f"{kind}: no entry at {POINT} ({error})") from error
    if (slew, load) != (SLEW_NS, LOAD_PF):
        raise SecondWayError(f"{kind}: index gives slew {slew} ns and load {load} pF at {POINT}")
    return value


def literals(state: dict) -> frozenset:
    return frozenset(pin if value else f"!{pin}" for pin, value in state.items())


def leakage_value(library_group: liberty.Group, cell: Cell, state: dict) -> float:
    groups = [group for group in cell_group(library_group, cell).children("leakage_power")
              if frozenset(part.strip() for part in group.attributes.get("when", "").split("&")) == literals(state)]
    return float(only(groups, f"leakage_power when {'&'.join(sorted(literals(state)))}").attributes["value"])


# Figure by figure, each a list of disagreements

def timing_mismatches(library_group: liberty.Group, arc: Arc, simulations: Simulations, kind: str) -> list:
    """Delay (kind 'delay') or slew (kind 'slew') of both output edges against the Liberty tables."""
    tables = {"delay": {"rise": "cell_rise", "fall": "cell_fall"},
              "slew": {"rise": "rise_transition", "fall": "fall_transition"}}[kind]
    edges = simulations.edges(arc)
    timing = timing_group(library_group, arc)
    found = []
    if timing.attributes.get("timing_sense") != arc.sense:
        found.append(f"timing_sense {timing.attributes.get('timing_sense')}, expected {arc.sense}")
    for edge, table in tables.items():
        ours, theirs = edges[edge][f"{kind}_ns"], table_entry(timing, table)
        if not agrees(theirs, ours, TIMING_TOLERANCE):
            found.append(f"{table} {theirs:.6g} ns, our deck {ours:.6g} ns")
    return found


def capacitance_mismatches(library_group: liberty.Group, arc: Arc, simulations: Simulations) -> list:
    ours = simulations.capacitance_pf(arc)
    pin = cell_group(library_group, arc.cell).child("pin", arc.pin)
    found = []
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if name not in pin.attributes:
            found.append(f"no {name}")
        elif not agrees(float(pin.attributes[name]), ours, CAPACITANCE_TOLERANCE):
            found.append(f"{name} {pin.attributes[name]} pF, our admittance {ours:.6g} pF")
    return found


def leakage_mismatches(library_group: liberty.Group, cell: Cell, simulations: Simulations) -> list:
    found = []
    ours = []
    for state in cell.states():
        value, theirs = simulations.leakage_nw(cell, state), leakage_value(library_group, cell, state)
        ours.append(value)
        if not agrees(theirs, value, LEAKAGE_TOLERANCE):
            found.append(f"leakage_power when {'&'.join(sorted(literals(state)))} {theirs:.6g} nW, "
                         f"our operating point {value:.6g} nW")
    mean = float(cell_group(library_group, cell).attributes["cell_leakage_power"])
    if not agrees(mean, sum(ours) / len(ours), LEAKAGE_TOLERANCE):
        found.append(f"cell_leakage_power {mean:.6g} nW, our mean {sum(ours) / len(ours):.6g} nW")
    return found


def predicted_energy_pj(library_group: liberty.Group, arc: Arc, edge: str, state: dict) -> float:
    """Supply energy over our window that the Liberty implies: internal energy, leakage over the
    window and, where the output rises, the C V^2 that its supply puts into the load."""
    internal = table_entry(power_group(library_group, arc), f"{edge}_power")
    leakage = leakage_value(library_group, arc.cell, state) * WINDOW_NS * 1e-6
    load = LOAD_PF * arc.cell.level(arc.cell.output_pin) ** 2 if edge == "rise" else 0.0
    return internal + leakage + load


def energy_mismatches(library_group: liberty.Group, arc: Arc, simulations: Simulations) -> list:
    found = []
    for edge, figures in simulations.edges(arc).items():
        theirs = predicted_energy_pj(library_group, arc, edge, figures["state"])
        if not agrees(theirs, figures["energy_pj"], ENERGY_TOLERANCE):
            found.append(f"{edge}_power implies {theirs:.6g} pJ from the supplies, our integral "
                         f"{figures['energy_pj']:.6g} pJ")
    return found


def typical() -> liberty.Group:
    return liberty.read(LIBERTY)


# The five kinds of figure

@pytest.mark.parametrize("arc", ARCS)
def test_delay_agrees_with_own_deck(arc, simulations):
    """Delay of both output edges at slew 0.15 ns and load 0.008 pF, within 3%."""
    edges = simulations.edges(arc)
    rise, fall = edges["rise"]["delay_ns"], edges["fall"]["delay_ns"]
    assert separated(rise, fall, TIMING_TOLERANCE), (rise, fall)
    assert timing_mismatches(typical(), arc, simulations, "delay") == []


@pytest.mark.parametrize("arc", ARCS)
def test_slew_agrees_with_own_deck(arc, simulations):
    """Output slew (20 to 80%) of both edges at slew 0.15 ns and load 0.008 pF, within 3%."""
    edges = simulations.edges(arc)
    rise, fall = edges["rise"]["slew_ns"], edges["fall"]["slew_ns"]
    assert separated(rise, fall, TIMING_TOLERANCE), (rise, fall)
    assert timing_mismatches(typical(), arc, simulations, "slew") == []


@pytest.mark.parametrize("arc", ARCS)
def test_capacitance_agrees_with_input_admittance(arc, simulations):
    """Pin capacitance against the input's small-signal capacitance, Im(Y)/omega at 1 MHz, integrated
    over the DC input levels from 0 to the input's supply and divided by the swing, with the side
    inputs held and the point's 0.008 pF load, within 5%.

    The charge on the input depends only on the DC state at each end of an edge, so this integral
    reaches the charge that the transient measures, the Miller charge of the first stages included,
    by another route. The levels are refined wherever a node of the cell moves fast, because the
    Miller peaks there are narrower than an even grid. The 5% must cover the charge that the integral
    skips where a latch flips in DC, the input's leakage over the window and what is left of the grid
    error. For LSUP_X1 the two held states alone give about a fifth less, too far off to catch a
    factor of 2 both ways. The rising and falling charge are equal by the same argument, so a swapped
    rise_capacitance and fall_capacitance cannot be caught here and all three figures are held to the
    one integral.
    """
    assert capacitance_mismatches(typical(), arc, simulations) == []


@pytest.mark.parametrize("cell", CELLS)
def test_leakage_agrees_with_own_operating_point(cell, simulations):
    """leakage_power of every input state and cell_leakage_power, their mean, within 0.5%.

    Both ways solve the same operating point with the same models, so they differ only by the
    convergence of the solution. Every two states must lie more than twice the tolerance apart, so
    that swapped states could not pass.
    """
    values = [simulations.leakage_nw(cell, state) for state in cell.states()]
    for first, second in combinations(values, 2):
        assert separated(first, second, LEAKAGE_TOLERANCE), (first, second)
    assert leakage_mismatches(typical(), cell, simulations) == []


@pytest.mark.parametrize("arc", ARCS)
def test_energy_agrees_with_own_integration(arc, simulations):
    """Supply energy over a 5 ns window after each input edge at slew 0.15 ns and load 0.008 pF,
    against rise_power plus C V^2 plus leakage times the window and fall_power plus leakage times
    the window, within 3%. The internal energies of the two edges must lie more than twice the
    tolerance apart, so that swapped tables could not pass."""
    edges = simulations.edges(arc)
    swing = arc.cell.level(arc.cell.output_pin)
    rise_internal = edges["rise"]["energy_pj"] - LOAD_PF * swing ** 2
    fall_internal = edges["fall"]["energy_pj"]
    spread = abs(rise_internal - fall_internal)
    assert spread > 2 * ENERGY_TOLERANCE * max(edges["rise"]["energy_pj"], edges["fall"]["energy_pj"]), \
        (rise_internal, fall_internal)
    assert energy_mismatches(typical(), arc, simulations) == []


# Verilog specify delays

def specify_delays(text: str) -> dict:
    """(pin, output) to (polarity, rise, fall) from the specify block of a Verilog model."""
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise SecondWayError("no specify block")
    found = {}
    for line in block.group(1).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*\((\w+)\s*([+-]?)=>\s*(\w+)\)\s*=\s*\(\s*(\S+?)\s*,\s*(\S+?)\s*\)\s*;\s*", line)
        if match is None:
            raise SecondWayError(f"cannot read {line.strip()!r}")
        pin, polarity, output, rise, fall = match.groups()
        try:
            found[(pin, output)] = (polarity, float(rise), float(fall))
        except ValueError as error:
            raise SecondWayError(f"cannot read {line.strip()!r}") from error
    if not found:
        raise SecondWayError("an empty specify block")
    return found


def liberty_delays(library_group: liberty.Group, cell: Cell) -> dict:
    output = cell_group(library_group, cell).child("pin", cell.output_pin)
    polarity = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
    return {(timing.attributes["related_pin"], cell.output_pin):
            (polarity[timing.attributes["timing_sense"]], table_entry(timing, "cell_rise"),
             table_entry(timing, "cell_fall")) for timing in output.children("timing")}


@pytest.mark.parametrize("cell", CELLS)
def test_specify_delays_are_the_table_entries(cell, tmp_path):
    """Each specify delay equals cell_rise and cell_fall at the third slew and load, in the model
    that polsh.verilog writes from lib/polsh_typ.lib and, where it exists, in verilog/CELL.v."""
    written = verilog.main(LIBERTY, tmp_path, [cell.name])
    models = {"generated": written[0].read_text()}
    committed = ROOT / "verilog" / f"{cell.name}.v"
    if committed.is_file():
        models[str(committed.relative_to(ROOT))] = committed.read_text()
    expected = liberty_delays(typical(), cell)
    for name, text in models.items():
        assert specify_delays(text) == expected, name


# The tests above fail on a wrong Liberty

def swapped(first: str, second: str):
    def edit(text, cell):
        return text.replace(first, "\0").replace(second, first).replace("\0", second)
    return edit


def doubled_capacitances(text: str, cell: Cell) -> str:
    return re.sub(r"^(\s*(?:rise_|fall_)?capacitance : )(\S+);",
                  lambda match: f"{match.group(1)}{2 * float(match.group(2)):.6g};", text, flags=re.MULTILINE)


def halved_leakage(text: str, cell: Cell) -> str:
    """The first leakage_power value of the cell halved."""
    start = text.index(f"cell ({cell.name})")
    return text[:start] + re.sub(r"(leakage_power \(\) \{\s*when : \"[^\"]*\";\s*value : )(\S+);",
                                 lambda match: f"{match.group(1)}{float(match.group(2)) / 2:.6g};",
                                 text[start:], count=1)


def delay_mismatches(group, arc, runs):
    return timing_mismatches(group, arc, runs, "delay")


def slew_mismatches(group, arc, runs):
    return timing_mismatches(group, arc, runs, "slew")


def cell_leakage_mismatches(group, arc, runs):
    return leakage_mismatches(group, arc.cell, runs)


FAULTS = [
    pytest.param(swapped("cell_rise (", "cell_fall ("), delay_mismatches, id="cell_rise_and_cell_fall_swapped"),
    pytest.param(swapped("rise_transition (", "fall_transition ("), slew_mismatches, id="transitions_swapped"),
    pytest.param(swapped("positive_unate;", "negative_unate;"), delay_mismatches, id="senses_swapped"),
    pytest.param(doubled_capacitances, capacitance_mismatches, id="capacitances_doubled"),
    pytest.param(halved_leakage, cell_leakage_mismatches, id="leakage_halved"),
    pytest.param(swapped("rise_power (", "fall_power ("), energy_mismatches, id="rise_power_and_fall_power_swapped"),
]


@pytest.mark.parametrize("arc", ARCS)
@pytest.mark.parametrize("edit, mismatches", FAULTS)
def test_wrong_liberty_is_caught(edit, mismatches, arc, simulations, tmp_path):
    """A copy of lib/polsh_typ.lib with one fault must disagree with our figures."""
    text = LIBERTY.read_text()
    wrong = edit(text, arc.cell)
    assert wrong != text
    path = tmp_path / "polsh_typ.lib"
    path.write_text(wrong)
    assert mismatches(liberty.read(path), arc, simulations) != []


# Measurement helpers

@pytest.mark.parametrize("value, expected", [(1.029, True), (0.971, True), (1.031, False), (0.969, False)])
def test_agreement_ends_at_the_tolerance(value, expected):
    assert agrees(value, 1.0, 0.03) is expected


@pytest.mark.parametrize("first, second", [(1.0, 1.065), (1.065, 1.0)])
def test_figures_just_past_twice_the_tolerance_are_separated(first, second):
    assert separated(first, second, 0.03)


@pytest.mark.parametrize("first, second", [(1.0, 1.063), (1.063, 1.0)])
def test_figures_within_twice_the_tolerance_are_not_separated(first, second):
    assert not separated(first, second, 0.03)


@pytest.mark.parametrize("value, target, expected", [
    (3.3 - 0.065, 3.3, True), (3.3 - 0.067, 3.3, False), (0.065, 0.0, True), (0.067, 0.0, False)])
def test_settled_ends_at_its_share_of_the_swing(value, target, expected):
    assert settled(value, target, 3.3) is expected


def test_crossings_of_a_pulse_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert crossing(time, wave, 0.25, 0.0, rising=True) == pytest.approx(1.25)
    assert crossing(time, wave, 0.25, 2.5, rising=False) == pytest.approx(3.75)


def test_first_crossing_after_the_start_is_taken():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert crossing(time, wave, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert crossing(time, wave, 0.5, 1.5, rising=True) == pytest.approx(2.5)


def test_crossing_before_the_start_is_not_taken():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 1.0])
    with pytest.raises(SecondWayError):
        crossing(time, wave, 0.5, 1.5, rising=True)


def test_missing_crossing_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(SecondWayError):
        crossing(time, np.full_like(time, 0.4), 0.5, 0.0, rising=True)


def test_energy_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    power = np.array([0.0, 1.0, 2.0, 3.0])
    assert energy(time, power, 0.5, 2.5) == pytest.approx((2.5 ** 2 - 0.5 ** 2) / 2)


def test_energy_outside_the_samples_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(SecondWayError):
        energy(time, np.ones(3), 0.5, 2.5)


def test_leakage_power_counts_every_source():
    volts = {"vsupply_vdd": 1.2, "vsupply_vddh": 3.3, "vhold_a": 1.2}
    delivered = {"vsupply_vdd": 10e-12, "vsupply_vddh": 1e-12, "vhold_a": 5e-12}
    assert leakage_power_nw(volts, delivered) == pytest.approx(0.0213)


def test_leakage_power_without_a_current_fails():
    with pytest.raises(SecondWayError):
        leakage_power_nw({"vsupply_vdd": 1.2, "vhold_a": 1.2}, {"vsupply_vdd": 1e-12})


def test_waves_are_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(x)\n 0.0 0.0 3.3\n 1e-9 1.2 0.0\n")
    waves = read_waves(path, ["v(x)"])
    assert waves["v(x)"].tolist() == [3.3, 0.0]


@pytest.mark.parametrize("text", [
    "",
    " v(a) v(x)\n 0.0 0.0 3.3\n 1e-9 1.2 0.0\n",
    " time v(a)\n 0.0 0.0\n 1e-9 1.2\n",
    " time v(a) v(x)\n 0.0 0.0 3.3\n 1e-9 1.2 failed\n",
    " time v(a) v(x)\n 0.0 0.0 3.3\n 1e-9 1.2\n",
    " time v(a) v(x)\n 0.0 0.0 3.3\n",
    " time v(a) v(x)\n 1e-9 0.0 3.3\n 0.0 1.2 0.0\n",
    " time v(a) v(x)\n 0.0 0.0 nan\n 1e-9 1.2 0.0\n",
])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SecondWayError):
        read_waves(path, ["v(x)"])


def test_missing_waves_fail(tmp_path):
    with pytest.raises(SecondWayError):
        read_waves(tmp_path / "waves.txt", ["v(x)"])


ADMITTANCE_OUTPUT = """admittance_level 0
vdd = 1.2
x = 0.0
n.xcell.x0.nsg13_lv_nmos#gp = 0.0
admittance_capacitance 0 2.5e-15
admittance_level 0.6
vdd = 1.2
x = 0.6
admittance_capacitance 0.6 1.2e-14
"""


def test_admittance_points_are_read_by_level():
    points = admittance_points(ADMITTANCE_OUTPUT, [0.0, 0.6])
    assert points == {0.0: (2.5e-15, {"vdd": 1.2, "x": 0.0}), 0.6: (1.2e-14, {"vdd": 1.2, "x": 0.6})}


@pytest.mark.parametrize("output", [
    ADMITTANCE_OUTPUT.replace("admittance_capacitance 0.6 1.2e-14", ""),
    ADMITTANCE_OUTPUT.replace("1.2e-14", "failed"),
    ADMITTANCE_OUTPUT.replace("1.2e-14", "nan"),
    ADMITTANCE_OUTPUT.replace("x = 0.6", "x = 0.6, 0.0"),
    ADMITTANCE_OUTPUT.replace("x = 0.6\n", ""),
    ADMITTANCE_OUTPUT.replace("admittance_level 0.6\n", ""),
    ADMITTANCE_OUTPUT.replace("capacitance 0.6", "capacitance 0.5"),
    "",
])
def test_garbled_admittance_fails(output):
    with pytest.raises(SecondWayError):
        admittance_points(output, [0.0, 0.6])


@pytest.mark.parametrize("move, width, expected", [
    (NODE_STEP_V * 1.01, 0.01, 1), (NODE_STEP_V * 0.99, 0.01, 0), (NODE_STEP_V * 3.5, 0.01, 3),
    (1.2, 0.01, SPLIT - 1), (1.2, SMALLEST_STEP_V * 1.01, SPLIT - 1), (1.2, SMALLEST_STEP_V * 0.99, 0)])
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("moving, still", [("a", "x"), ("x", "a")])
def test_step_is_split_where_a_node_moves(move, width, expected, direction, moving, still):
    before, after = (0.0, move)[::direction]
    points = {0.5: (1e-15, {moving: before, still: 0.5}), 0.5 + width: (1e-15, {moving: after, still: 0.5})}
    found = refined(points)
    assert len(found) == expected
    assert all(0.5 < level < 0.5 + width for level in found)


def test_missing_netlist_names_signoff_extract(tmp_path):
    with pytest.raises(SecondWayError, match="run signoff extract"):
        netlist(LSUP_X1, tmp_path)


def test_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "LSUP_X1.spice").write_text(".subckt LSUP_X1 A X VDD VSS\n.ends\n")
    with pytest.raises(SecondWayError):
        netlist(LSUP_X1, tmp_path)


def test_table_entry_with_another_index_fails():
    text = LIBERTY.read_text().replace('index_1 ("0.02, 0.06, 0.15, 0.4, 1");',
                                       'index_1 ("0.02, 0.06, 0.1, 0.4, 1");')
    timing = timing_group(liberty.parse(text), ARCS[0].values[0])
    with pytest.raises(SecondWayError):
        table_entry(timing, "cell_rise")


@pytest.mark.parametrize("text", [
    "module M;\nendmodule\n",
    "    specify\n    endspecify\n",
    "    specify\n        (A +=> X) = (0.62, );\n    endspecify\n",
    "    specify\n        (A +=> X) = (0.62, slow);\n    endspecify\n",
])
def test_garbled_specify_fails(text):
    with pytest.raises(SecondWayError):
        specify_delays(text)
