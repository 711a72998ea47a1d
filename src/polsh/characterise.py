"""Characterises the cells from the netlists that `signoff extract` writes.

Each timing arc is simulated at every slew and load of the table index with a
ramp on its input, rising and then falling, and each input state is solved once
for leakage. Every ngspice run has one thread, and there are as many workers as
cores, each in its own folder. The results become one Liberty file per corner.
"""

import os
import re
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import library, logic, ports, spice

# Slew thresholds as shares of a pin's own supply
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP = SLEW_HIGH - SLEW_LOW

# An output counts as settled within this share of its swing from its rail, and
# in a held input state it must lie within the wider share from its function's rail
SETTLED = 0.02
HELD = 0.1

# The first edge starts here, and each edge has a window of its own. A window
# that is too short for the output to settle is doubled, at most this many times.
START_NS = 0.1
WINDOW_NS = 3.0
WINDOW_RAMPS = 4
WINDOW_DOUBLINGS = 4

# Each window's end level is read this long before its end, inside the simulated time
LEVEL_BEFORE_NS = 0.001

# Largest time step, as a share of the input ramp and at most this long
STEP_SHARE = 1 / 40
STEP_NS = 0.005

# Nothing in a deck is random, and the seed is fixed all the same
SEED = 1

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def side_state(self) -> dict:
        return dict(self.side)


@dataclass
class Result:
    """Everything measured for one cell at one corner."""

    cell: str
    leakage: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)


def corners(configuration: Path, root: Path = Path(".")) -> list:
    """The corners of the limits file that the configuration includes, a path from the project's root."""
    configuration = Path(configuration)
    with open(configuration, "rb") as handle:
        settings = tomllib.load(handle)
    included = settings.get("include")
    if not included:
        raise CharacteriseError(f"{configuration} includes no limits file")
    limits = Path(root) / included
    if not limits.is_file():
        raise CharacteriseError(f"no limits file {limits}")
    with open(limits, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise CharacteriseError(f"{limits} names no corner")
    return found


def netlist_ports(path: Path, cell: str) -> list:
    """The port order of the cell's subcircuit in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
    text = path.read_text()
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1) == cell:
            found = match.group(2).split()
            if not re.search(r"^\s*\.ends\b", text, re.IGNORECASE | re.MULTILINE):
                raise CharacteriseError(f"{path}: the subcircuit {cell} has no .ends")
            return found
    raise CharacteriseError(f"{path}: no subcircuit {cell}")


def arcs(cell: str) -> list:
    """Every input to output arc of the cell, one for each side state that makes the output follow."""
    model = library.check(cell)
    inputs = library.signal_pins(cell, "INPUT")
    found = []
    for output, expression in model.functions.items():
        for pin in inputs:
            for side, sense in logic.sensitising(expression, pin, inputs):
                found.append(Arc(cell, pin, output, tuple(side.items()), sense))
    return found


def model_lines(corner: dict) -> list:
    """The kit's model sections of a corner, as signoff's own runs take them."""
    models = spice.kit() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    if process not in spice.PROCESSES:
        raise CharacteriseError(f"corner {corner['name']}: no model corner {process}")
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
            f".lib {models / 'cornerMOShv.lib'} mos_{process}",
            f".lib {models / 'cornerRES.lib'} res_{res}",
            f".lib {models / 'cornerCAP.lib'} cap_{cap}",
            f".option seed={SEED}",
            f".temp {corner['temp']}"]


def levels(cell: str, corner: dict) -> dict:
    """Each pin's high level at the corner: its own supply's voltage."""
    model = library.model(cell)
    values = {supply: library.voltage(supply, corner) for supply in library.supplies(cell)}
    return {**values, **{pin: values[supply] for pin, supply in model.levels.items()}}


def circuit(cell: str, netlist: Path, corner: dict, held: dict) -> list:
    """Supplies, held inputs and the cell, with a source V<PIN> on every input."""
    order = netlist_ports(netlist, cell)
    declared = ports.declaration(cell).ports
    if sorted(order) != sorted(declared):
        raise CharacteriseError(f"{netlist}: {cell} has ports {' '.join(order)}, "
                                f"where {' '.join(declared)} are declared")
    level = levels(cell, corner)
    lines = [*model_lines(corner), f".include {Path(netlist).resolve()}"]
    for supply in library.supplies(cell):
        lines.append(f"V{supply} {supply.lower()} 0 {level[supply]}")
    for pin, value in held.items():
        lines.append(f"V{pin} {pin.lower()} 0 {level[pin] if value else 0}")
    lines.append(f"XDUT {' '.join(port.lower() for port in order)} {cell}")
    return lines


def supply_power(cell: str) -> str:
    """Power delivered by the cell's supplies, as an ngspice vector expression."""
    terms = [f"v({supply.lower()})*i(v{supply.lower()})" for supply in library.supplies(cell)
             if library.SUPPLIES[supply] is not None]
    return f"-({' + '.join(terms)})"


def leakage_deck(cell: str, netlist: Path, corner: dict, state: dict) -> str:
    lines = [f"* {cell} leakage at {logic.condition(state)}",
             *circuit(cell, netlist, corner, state),
             ".control", "set num_threads=1", "set numdgt=8", "op"]
    for source in sources(cell):
        lines.append(f"let current_{source.lower()} = -i(v{source.lower()})")
        lines.append(f"print current_{source.lower()}")
    for output in library.model(cell).functions:
        lines.append(f"let level_{output.lower()} = v({output.lower()})")
        lines.append(f"print level_{output.lower()}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_times(slew_ns: float, window_ns: float) -> dict:
    ramp = slew_ns / RAMP
    return {"ramp": ramp, "first": START_NS, "second": START_NS + window_ns, "stop": START_NS + 2 * window_ns}


def window(slew_ns: float) -> float:
    return WINDOW_NS + WINDOW_RAMPS * slew_ns / RAMP


def arc_deck(arc: Arc, netlist: Path, corner: dict, slew_ns: float, load_pf: float, window_ns: float) -> str:
    """A ramp on the arc's input, rising at the first edge and falling at the second."""
    level = levels(arc.cell, corner)
    swing_in, swing_out = level[arc.pin], level[arc.output]
    times = edge_times(slew_ns, window_ns)
    first, second, ramp = times["first"], times["second"], times["ramp"]
    source = (f"V{arc.pin} {arc.pin.lower()} 0 PWL(0 0 {first}n 0 {first + ramp}n {swing_in} "
              f"{second}n {swing_in} {second + ramp}n 0)")
    output, pin = arc.output.lower(), arc.pin.lower()
    step = min(STEP_NS, ramp * STEP_SHARE)
    edges = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    lines = [f"* {arc.cell} {arc.pin} to {arc.output} at {logic.condition(arc.side_state) or 'any state'}, "
             f"slew {slew_ns} ns, load {load_pf} pF",
             *circuit(arc.cell, netlist, corner, arc.side_state), source,
             f"CLOAD {output} 0 {load_pf}p",
             ".control", "set num_threads=1", "set numdgt=8",
             f"tran {step}n {times['stop']}n 0 {step}n",
             f"let power = {supply_power(arc.cell)}"]
    for name, start, end, input_edge, output_edge in (("first", first, second, "rise", edges[0]),
                                                     ("second", second, times["stop"], "fall", edges[1])):
        low, high = (SLEW_LOW, SLEW_HIGH) if output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
        lines += [
            f"meas tran measured_delay_{name} trig v({pin}) val={swing_in / 2} {input_edge}=1 "
            f"targ v({output}) val={swing_out / 2} {output_edge}=1",
            f"meas tran measured_slew_{name} trig v({output}) val={low * swing_out} {output_edge}=1 "
            f"targ v({output}) val={high * swing_out} {output_edge}=1",
            f"meas tran measured_energy_{name} integ power from={start}n to={end}n",
            f"meas tran measured_charge_{name} integ i(v{pin}) from={start}n to={end}n",
            f"meas tran measured_level_{name} find v({output}) at={end - LEVEL_BEFORE_NS}n"]
    # meas prints its own lines, so each figure is printed once under its own name
    for figure in FIGURES:
        lines += [f"let {figure} = measured_{figure}", f"print {figure}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


FIGURES = [f"{kind}_{edge}" for edge in ("first", "second")
           for kind in ("delay", "slew", "energy", "charge", "level")]


class Workers:
    """Runs decks on as many threads as there are cores, each thread in its own folder."""

    def __init__(self, folder: Path, count: int = None):
        self.folder = Path(folder)
        self.count = count or os.cpu_count() or 1
        self.local = threading.local()
        self.lock = threading.Lock()
        self.started = 0

    def worker_folder(self) -> Path:
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.local.folder = self.folder / f"worker_{self.started}"
                self.started += 1
        return self.local.folder

    def run(self, name: str, deck: str, figures: list) -> dict:
        folder = self.worker_folder()
        output = spice.run(deck, folder, name=name)
        return spice.figures(output, figures)

    def map(self, function, items) -> list:
        with ThreadPoolExecutor(max_workers=self.count) as pool:
            return list(pool.map(function, items))


def settled(value: float, target: float, swing: float) -> bool:
    return abs(value - target) <= SETTLED * swing


def measure_arc(workers: Workers, arc: Arc, netlist: Path, corner: dict, slew_ns: float, load_pf: float,
                name: str) -> dict:
    """One table point of an arc. The window doubles until the output has settled after each edge."""
    level = levels(arc.cell, corner)
    swing = level[arc.output]
    targets = (swing, 0.0) if arc.sense == "positive_unate" else (0.0, swing)
    span = window(slew_ns)
    for attempt in range(WINDOW_DOUBLINGS + 1):
        deck = arc_deck(arc, netlist, corner, slew_ns, load_pf, span)
        try:
            found = workers.run(f"{name}_{attempt}", deck, FIGURES)
        except spice.SimulationError as error:
            failure = error
        else:
            if settled(found["level_first"], targets[0], swing) and settled(found["level_second"], targets[1], swing):
                found["window_ns"] = span
                return found
            failure = CharacteriseError(f"{arc.output} ends at {found['level_first']:.3f} and "
                                        f"{found['level_second']:.3f} V")
        span *= 2
    raise CharacteriseError(f"{name}: {arc.output} does not settle after {WINDOW_DOUBLINGS} doublings of "
                            f"the window ({failure})")


def check_level(name: str, output: str, value: float, target: float, swing: float) -> None:
    if abs(value - target) > HELD * swing:
        raise CharacteriseError(f"{name}: {output} is {value:.3f} V where its function gives {target:.3f} V")


def sources(cell: str) -> list:
    """Every source of a leakage deck: the supplies and the held inputs."""
    return library.supplies(cell) + library.signal_pins(cell, "INPUT")


def leakage_figures(cell: str) -> list:
    return ([f"current_{source.lower()}" for source in sources(cell)]
            + [f"level_{output.lower()}" for output in library.model(cell).functions])


def measure_leakage(workers: Workers, cell: str, netlist: Path, corner: dict, state: dict, name: str) -> dict:
    """Leakage power (nW) of one input state from every source, after checking that each output is at
    the level of its function."""
    found = workers.run(name, leakage_deck(cell, netlist, corner, state), leakage_figures(cell))
    model = library.model(cell)
    level = levels(cell, corner)
    for output, expression in model.functions.items():
        target = level[output] if logic.evaluate(logic.parse(expression), state) else 0.0
        check_level(name, output, found[f"level_{output.lower()}"], target, level[output])
    # The held inputs count too, because their drivers feed the gate leakage of the cell
    voltages = {**level, **{pin: level[pin] if value else 0.0 for pin, value in state.items()}}
    currents = {source: found[f"current_{source.lower()}"] for source in sources(cell)}
    power = sum(voltages[source] * current for source, current in currents.items())
    return {"power_nw": power * 1e9, "currents": currents}


def internal_energy(point: dict, arc: Arc, corner: dict, load_pf: float, leakage_nw: tuple) -> tuple:
    """Energy (pJ) of each output edge from the supplies, less leakage over its window and the
    load's C V^2 on the edge where the output's supply charges the load."""
    swing = levels(arc.cell, corner)[arc.output]
    window_s = point["window_ns"] * 1e-9
    charged = load_pf * 1e-12 * swing ** 2
    energies = []
    for edge, leak, output_rises in (("first", leakage_nw[0], arc.sense == "positive_unate"),
                                     ("second", leakage_nw[1], arc.sense != "positive_unate")):
        energy = point[f"energy_{edge}"] - leak * 1e-9 * window_s - (charged if output_rises else 0.0)
        energies.append(energy * 1e12)
    return tuple(energies)


def worst(values) -> float:
    """The largest of the values, which must not be empty."""
    values = list(values)
    if not values:
        raise CharacteriseError("no value to take the worst of")
    return max(values)


@dataclass(frozen=True)
class Job:
    """One ngspice run: a leakage state, or one table point of an arc."""

    corner: str
    cell: str
    state: tuple = ()
    arc: Arc = None
    slew: int = 0
    load: int = 0

    @property
    def name(self) -> str:
        if self.arc is None:
            return f"{self.corner}_{self.cell}_leakage_{state_name(dict(self.state))}"
        return (f"{self.corner}_{self.cell}_{self.arc.pin}_{self.arc.output}_{state_name(self.arc.side_state)}"
                f"_{self.slew}_{self.load}")


def state_name(state: dict) -> str:
    return "_".join(f"{pin}{int(value)}" for pin, value in state.items()) or "any"


def jobs(cells: list, corner_list: list) -> list:
    found = []
    for corner in corner_list:
        for cell in cells:
            if library.check(cell).area_only:
                continue
            inputs = library.signal_pins(cell, "INPUT")
            for state in logic.states(inputs):
                found.append(Job(corner["name"], cell, state=tuple(state.items())))
            for arc in arcs(cell):
                for slew in range(len(library.SLEWS_NS)):
                    for load in range(len(library.LOADS_PF)):
                        found.append(Job(corner["name"], cell, arc=arc, slew=slew, load=load))
    return found


def execute(workers: Workers, job: Job, netlists: dict, corner_list: list) -> dict:
    corner = next(c for c in corner_list if c["name"] == job.corner)
    if job.arc is None:
        return measure_leakage(workers, job.cell, netlists[job.cell], corner, dict(job.state), job.name)
    return measure_arc(workers, job.arc, netlists[job.cell], corner, library.SLEWS_NS[job.slew],
                       library.LOADS_PF[job.load], job.name)


def assemble(cell: str, corner: dict, measured: dict) -> Result:
    """The cell's tables at one corner from the measured jobs, keyed by job."""
    result = Result(cell)
    if library.check(cell).area_only:
        return result
    inputs = library.signal_pins(cell, "INPUT")
    for job, found in measured.items():
        if job.corner == corner["name"] and job.cell == cell and job.arc is None:
            result.leakage[logic.condition(dict(job.state))] = found

    for job, point in measured.items():
        if job.corner != corner["name"] or job.cell != cell or job.arc is None:
            continue
        arc = job.arc
        final = []
        for value in (True, False):
            state = {pin: (value if pin == arc.pin else arc.side_state[pin]) for pin in inputs}
            final.append(result.leakage[logic.condition(state)]["power_nw"])
        result.arcs.setdefault(arc, {})[(job.slew, job.load)] = {
            "delay": (point["delay_first"] * 1e9, point["delay_second"] * 1e9),
            "slew": (point["slew_first"] * 1e9, point["slew_second"] * 1e9),
            "energy": internal_energy(point, arc, corner, library.LOADS_PF[job.load], tuple(final)),
            "charge": (point["charge_first"], point["charge_second"])}

    level = levels(cell, corner)
    for pin in inputs:
        pin_arcs = [arc for arc in arcs(cell) if arc.pin == pin]
        if not pin_arcs:
            raise CharacteriseError(f"{cell}: input {pin} has no arc to measure its capacitance on")
        middle = result.arcs[pin_arcs[0]][(library.SPECIFY_SLEW, library.SPECIFY_LOAD)]
        rise, fall = (abs(charge) / level[pin] * 1e12 for charge in middle["charge"])
        result.capacitance[pin] = {"rise": rise, "fall": fall}
    return result


def characterise(cells: list, corner_list: list, netlists: dict, folder: Path, count: int = None) -> dict:
    """Results of every cell at every corner, keyed by corner name and then by cell."""
    for cell in cells:
        if not library.check(cell).area_only:
            netlist_ports(netlists.get(cell, Path(f"{cell}.spice")), cell)
    workers = Workers(folder, count)
    planned = jobs(cells, corner_list)
    found = workers.map(lambda job: execute(workers, job, netlists, corner_list), planned)
    measured = dict(zip(planned, found))
    return {corner["name"]: {cell: assemble(cell, corner, measured) for cell in cells} for corner in corner_list}


def library_cells(configuration: Path) -> list:
    with open(configuration, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells")
    if not cells:
        raise CharacteriseError(f"{configuration} lists no cells")
    return cells


def main(configuration: Path, output: Path, root: Path = Path(".")) -> list:
    """Characterises every cell of the configuration at each of its corners and writes one Liberty
    file per corner into output. Returns the paths written."""
    from . import liberty

    corner_list = corners(configuration, root)
    cells = library_cells(configuration)
    netlists = {cell: root / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    results = characterise(cells, corner_list, netlists, root / "build" / "characterise")
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corner_list:
        path = output / f"{library.LIBRARY}_{corner['name']}.lib"
        path.write_text(liberty.write(corner, corner_list, results[corner["name"]], root / "build" / "lef"))
        written.append(path)
    return written
