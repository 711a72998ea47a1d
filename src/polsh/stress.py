"""Oxide stress of every MOSFET of a deck over the raw files of its transients.

The deck and the netlists it includes are flattened from the top level, with nets named as
ngspice names them, and each gate is held against its oxide limit at every time point of
every raw file and, as a figure of its own, in the windows where the file's settled vector
is 1. A device the monitor cannot rate and a raw file it cannot read are errors.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice, waves
from .schematic import MOSFET_MODELS, SchematicError, number
from .schematic import logical_lines as schematic_lines

# Oxide limits in volts, held at every time point
THIN_LIMIT = 1.65
THICK_LIMIT = 3.3
MARGIN_MV = 10.0

# Shortest thick-oxide gates, in micrometres, that the process specification rates for 3.3 V
THICK_SHORTEST = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}

KINDS = ("VGS", "VGD", "VGB")
GROUND = ("0", "gnd")

# Element letters that are no devices of this monitor
PASSIVE = set("rclviefghbd")

# Cards that name no device and no net
IGNORED_CARDS = {
    ".param", ".csparam", ".temp", ".tran", ".op", ".dc", ".ac",
    ".save", ".print", ".plot", ".probe", ".meas", ".measure", ".ic", ".nodeset", ".func",
    ".model", ".title", ".width",
}

# Options that thin out the time points a raw file holds, so that a peak between them is
# lost, or that scale the sizes we read
REFUSED_OPTIONS = ("interp", "scale")
THINNING = re.compile(r"\b(interp|linearize)\b", re.IGNORECASE)

# Folders where ngspice looks for a relative .include or .lib that is in neither the deck's
# folder nor the including file's, as the kit's .spiceinit sets its sourcepath
SOURCE_PATH = ("libs.tech/ngspice/models", "libs.ref/sg13g2_stdcell/spice", "libs.ref/sg13g2_io/spice")

TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+")
ASSIGNMENT = re.compile(r"\s*=\s*")


class StressError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    where: str

    @property
    def thick(self) -> bool:
        return "_hv_" in self.model


@dataclass
class Card:
    words: list
    where: str

    @property
    def keyword(self) -> str:
        return self.words[0].lower()


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list
    where: str


@dataclass
class Stress:
    device: str
    kind: str
    file: Path
    time: float
    voltage: float
    limit: float

    @property
    def excess_mv(self) -> float:
        return (self.voltage - self.limit) * 1e3

    def words(self) -> str:
        excess = f"{self.excess_mv:.3f}"
        if float(excess) == 0:
            against = f"at its {self.limit:g} V limit"
        elif self.excess_mv > 0:
            against = f"{excess} mV over its {self.limit:g} V limit"
        else:
            against = f"{excess[1:]} mV under its {self.limit:g} V limit"
        return (f"{self.device} {self.kind} reaches {self.voltage:.4f} V at {self.time * 1e9:.6g} ns "
                f"in {Path(self.file).name}, {against}")


@dataclass
class Report:
    devices: list
    worst: Stress
    worst_settled: Stress

    @property
    def overstress_mv(self) -> float:
        return max(0.0, self.worst.excess_mv)

    @property
    def settled_overstress_mv(self) -> float:
        return max(0.0, self.worst_settled.excess_mv)

    @property
    def passes(self) -> bool:
        return self.overstress_mv <= MARGIN_MV and self.settled_overstress_mv <= MARGIN_MV

    def worst_line(self) -> str:
        return f"worst oxide stress: {self.worst.words()}"

    def settled_line(self) -> str:
        return f"worst settled oxide stress: {self.worst_settled.words()}"

    def lines(self) -> list:
        return [f"overstress_mv = {self.overstress_mv:.3f}",
                f"settled_overstress_mv = {self.settled_overstress_mv:.3f}",
                self.worst_line(),
                self.settled_line()]


# Reading the deck

def kit_root() -> Path:
    try:
        return spice.kit().parent.resolve()
    except spice.SimulationError as error:
        raise StressError(str(error)) from None


def logical_lines(path: Path, titled: bool):
    """Joins continuation lines and yields (where, text), without comments and without the title
    line of a deck."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"cannot read {path}: {error}") from None
    try:
        for line_number, line in schematic_lines(text, titled):
            yield f"{path}:{line_number}", line
    except SchematicError as error:
        raise StressError(f"{path}: {error}") from None


def locate(name: str, folders: tuple, where: str) -> Path:
    """The file that an .include or .lib names, or None for a file of the kit."""
    name = name.strip("'\"")
    candidates = [folder / name for folder in folders]
    if not Path(name).is_absolute():
        candidates += [kit_root() / spice.PDK / source / name for source in SOURCE_PATH]
    for candidate in candidates:
        if candidate.is_file():
            path = candidate.resolve()
            return None if path.is_relative_to(kit_root()) else path
    raise StressError(f"{where}: no file {name}")


def cards(path: Path, deck_folder: Path, reading: tuple = ()):
    """The cards of a file with its includes read in place, outside .control blocks. As ngspice 45
    does when run in the deck's folder, a relative include is looked for beside the deck first and
    beside the including file next."""
    if path in reading:
        raise StressError(f"{path} includes itself")
    titled = not reading
    folders = (deck_folder, path.parent)
    lines = logical_lines(path, titled)
    for where, text in lines:
        words = TOKEN.findall(ASSIGNMENT.sub("=", text))
        keyword = words[0].lower()
        if keyword == ".control":
            for inner_where, inner in lines:
                if inner.split()[0].lower() == ".endc":
                    break
                thinning = THINNING.search(inner)
                if thinning:
                    raise StressError(f"{inner_where}: {thinning.group(1)} leaves raw files with interpolated "
                                      "points only, between which a peak is lost")
            else:
                raise StressError(f"{where}: .control without .endc")
        elif keyword in (".option", ".options", ".opt"):
            for word in words[1:]:
                if word.partition("=")[0].lower() in REFUSED_OPTIONS:
                    raise StressError(f"{where}: the monitor refuses option {word}, which interpolates "
                                      "the raw files or scales the device sizes")
        elif keyword in (".include", ".inc"):
            if len(words) != 2:
                raise StressError(f"{where}: cannot read '{text}'")
            included = locate(words[1], folders, where)
            if included is not None:
                yield from cards(included, deck_folder, reading + (path,))
        elif keyword == ".lib":
            if len(words) != 3:
                raise StressError(f"{where}: the monitor reads no library section '{text}'")
            if locate(words[1], folders, where) is not None:
                raise StressError(f"{where}: {words[1]} is a library outside the kit, "
                                  "whose sections the monitor does not read")
        elif keyword == ".end":
            if titled:
                return
        else:
            yield Card(words, where)


def read_deck(deck: Path):
    """The top-level cards, the subcircuits by name and the global nets of a deck."""
    top = []
    circuits = {}
    global_nets = set()
    current = None
    deck = Path(deck).resolve()
    for card in cards(deck, deck.parent):
        keyword = card.keyword
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"{card.where}: .subckt inside {current.name}")
            if len(card.words) < 2:
                raise StressError(f"{card.where}: .subckt without a name")
            name = card.words[1].lower()
            if name in circuits:
                raise StressError(f"{card.where}: {name} is defined twice, first at {circuits[name].where}")
            if name in MOSFET_MODELS:
                raise StressError(f"{card.where}: {name} redefines a model of the kit")
            ports = []
            for word in card.words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word.lower())
            current = Subcircuit(name, ports, [], card.where)
        elif keyword == ".ends":
            if current is None:
                raise StressError(f"{card.where}: .ends without .subckt")
            circuits[current.name] = current
            current = None
        elif keyword == ".global":
            global_nets.update(word.lower() for word in card.words[1:])
        elif keyword in IGNORED_CARDS:
            continue
        elif keyword.startswith("."):
            raise StressError(f"{card.where}: the monitor cannot read {card.words[0]}")
        elif current is not None:
            current.cards.append(card)
        else:
            top.append(card)
    if current is not None:
        raise StressError(f"{current.where}: {current.name} has no .ends")
    return top, circuits, global_nets


# Flattening

def instance_words(card: Card):
    """The nodes, the subcircuit or model and the parameters of an X or M card."""
    positional = []
    params = {}
    for word in card.words[1:]:
        if word.lower() == "params:":
            continue
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        elif params:
            raise StressError(f"{card.where}: cannot read {card.words[0]}, with {word} after its parameters")
        else:
            positional.append(word.lower())
    if not positional:
        raise StressError(f"{card.where}: {card.words[0]} names no subcircuit or model")
    return positional[:-1], positional[-1], params


def size(params: dict, key: str, name: str, where: str) -> float:
    if key not in params:
        raise StressError(f"{where}: {name} has no {key}")
    try:
        return number(params[key])
    except ValueError:
        raise StressError(f"{where}: {name} has {key}={params[key]}, "
                          "which the monitor cannot read as a number") from None


def flatten(elements: list, circuits: dict, global_nets: set, prefix: str, ports: dict, stack: tuple) -> list:
    def net(name: str) -> str:
        if name in ports:
            return ports[name]
        if name in GROUND:
            return "0"
        if name in global_nets:
            return name
        return prefix + name

    found = []
    for card in elements:
        name = prefix + card.words[0].lower()
        letter = card.words[0][0].lower()
        if letter in PASSIVE:
            continue
        if letter not in "xm":
            raise StressError(f"{card.where}: {name} is an instance the monitor cannot classify")
        nodes, target, params = instance_words(card)
        if target in MOSFET_MODELS:
            if len(nodes) != 4:
                raise StressError(f"{card.where}: {name} needs drain, gate, source and body, "
                                  f"and has {len(nodes)} nodes")
            found.append(Device(name, *(net(node) for node in nodes), target,
                                size(params, "w", name, card.where), size(params, "l", name, card.where), card.where))
        elif letter == "x" and target in circuits:
            circuit = circuits[target]
            if target in stack:
                raise StressError(f"{card.where}: {name} instantiates {target} inside itself")
            if len(nodes) != len(circuit.ports):
                raise StressError(f"{card.where}: {name} has {len(nodes)} nodes "
                                  f"for the {len(circuit.ports)} ports of {target}")
            inner = dict(zip(circuit.ports, (net(node) for node in nodes)))
            found += flatten(circuit.cards, circuits, global_nets, name + ".", inner, stack + (target,))
        elif letter == "x":
            raise StressError(f"{card.where}: {name} is an instance of {target}, which is neither one of our "
                              "subcircuits nor a MOSFET of the kit")
        else:
            raise StressError(f"{card.where}: {name} has model {target}, which is no MOSFET of the kit")
    return found


def devices(deck: Path) -> list:
    """Every MOSFET of a deck, flattened from its top level, with its nodes named as in ngspice's raw files."""
    top, circuits, global_nets = read_deck(deck)
    return flatten(top, circuits, global_nets, "", {}, ())


def limit(device: Device) -> float:
    """The oxide limit of a device, in volts."""
    if not device.thick:
        return THIN_LIMIT
    shortest = THICK_SHORTEST[device.model]
    if round(device.l * 1e6, 4) < shortest:
        raise StressError(f"{device.where}: {device.name} is an {device.model} of l={device.l * 1e6:g}u, "
                          f"shorter than the {shortest:g} um that the process specification rates "
                          f"for {THICK_LIMIT:g} V")
    return THICK_LIMIT


# Stress

def read(path: Path, devices: list) -> tuple:
    """The time, settled mask and the devices' node voltages of a raw file. Only those traces are
    read, because a supply sequence's raw files hold hundreds of megabytes of every vector."""
    try:
        available = waves.trace_names(path)
    except waves.WaveError as error:
        raise StressError(str(error)) from None
    for name in ("time", "settled"):
        if name not in available:
            raise StressError(f"raw file {path} has no vector {name}")
    names = {"time", "settled"}
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.body):
            if node != "0" and f"v({node})" not in available:
                raise StressError(f"raw file {path} has no v({node}), a node of {device.name}")
            names.add(f"v({node})")
    try:
        traces = waves.read_raw(path, sorted(names - {"v(0)"}))
    except waves.WaveError as error:
        raise StressError(str(error)) from None
    time = traces["time"]
    if len(time) == 0:
        raise StressError(f"raw file {path} has no time points")
    if time[0] > 0:
        raise StressError(f"raw file {path} starts at {time[0] * 1e9:g} ns, "
                          "and the stress before it is unseen")
    settled = traces["settled"]
    if not np.all((settled == 0) | (settled == 1)):
        raise StressError(f"raw file {path} has a settled vector that is not 0 or 1 everywhere")
    return time, settled == 1, traces


def voltage(traces: dict, node: str, device: Device, path: Path) -> np.ndarray:
    if node == "0":
        return np.zeros(len(traces["time"]))
    name = f"v({node})"
    if name not in traces:
        raise StressError(f"raw file {path} has no {name}, a node of {device.name}")
    return traces[name]


def monitor(deck: Path, raws: list) -> Report:
    found = devices(deck)
    if not found:
        raise StressError(f"{deck} has no MOSFET")
    rated = [(device, limit(device)) for device in found]
    if not raws:
        raise StressError(f"no raw file for {deck}")

    worst = None
    worst_settled = None
    for path in raws:
        time, settled, traces = read(path, found)
        for device, oxide_limit in rated:
            gate = voltage(traces, device.gate, device, path)
            for kind, node in zip(KINDS, (device.source, device.drain, device.body)):
                stress = np.abs(gate - voltage(traces, node, device, path))

                index = int(np.argmax(stress))
                candidate = Stress(device.name, kind, Path(path), float(time[index]), float(stress[index]),
                                   oxide_limit)
                if worst is None or candidate.excess_mv > worst.excess_mv:
                    worst = candidate

                if settled.any():
                    index = int(np.argmax(np.where(settled, stress, -np.inf)))
                    candidate = Stress(device.name, kind, Path(path), float(time[index]), float(stress[index]),
                                       oxide_limit)
                    if worst_settled is None or candidate.excess_mv > worst_settled.excess_mv:
                        worst_settled = candidate
    if worst_settled is None:
        raise StressError("no raw file has a settled time point, so the settled stress cannot be judged")
    return Report(found, worst, worst_settled)


def main(deck: Path, raws: list) -> int:
    report = monitor(Path(deck), [Path(path) for path in raws])
    for line in report.lines():
        print(line)
    return 0
