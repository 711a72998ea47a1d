"""Reads the hand-written cell schematics in cells/."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MOSFET_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class SchematicError(ValueError):
    pass


def number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict
    line: int

    @property
    def width(self) -> float:
        """Total width in micrometres."""
        return round(self.params["w"] * 1e6, 4)

    @property
    def length(self) -> float:
        return round(self.params["l"] * 1e6, 4)

    @property
    def fingers(self) -> int:
        return int(self.params.get("ng", 1))

    @property
    def thick(self) -> bool:
        return "_hv_" in self.model

    @property
    def pmos(self) -> bool:
        return self.model.endswith("pmos")


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""
    line: int = 0

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise SchematicError(f"{self.path}: {self.name} has no device {name}")


def logical_lines(text: str, titled: bool = False):
    """Joins continuation lines and yields (first line number, text), without comments and,
    in a deck, without its title line."""
    pending = None
    for number_, raw in enumerate(text.splitlines(), start=1):
        if titled and number_ == 1:
            continue
        line = re.split(r";|\s\$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if pending is None:
                raise SchematicError(f"line {number_}: continuation with nothing to continue")
            pending = (pending[0], pending[1] + " " + line.lstrip()[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number_, line.strip())
    if pending is not None:
        yield pending


def parse(text: str, path: str = "<schematic>") -> dict:
    """Returns every subcircuit in a SPICE text, by name."""
    circuits = {}
    current = None
    for line_number, line in logical_lines(text):
        where = f"{path}:{line_number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            if words[1] in circuits:
                raise SchematicError(f"{where}: {words[1]} is defined twice")
            current = Subcircuit(words[1], words[2:], path=path, line=line_number)
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            circuits[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise SchematicError(f"{where}: device outside a subcircuit")
            current.devices.append(device_line(words, line_number, where))
        else:
            raise SchematicError(f"{where}: cannot read '{line}'")
    if current is not None:
        raise SchematicError(f"{path}:{current.line}: {current.name} has no .ends")
    return circuits


def device_line(words: list, line_number: int, where: str) -> Device:
    nodes = [w for w in words[1:] if "=" not in w]
    assignments = [w for w in words[1:] if "=" in w]
    if len(nodes) != 5:
        raise SchematicError(f"{where}: {words[0]} needs drain, gate, source, body and a model")
    model = nodes[4]
    if model not in MOSFET_MODELS:
        raise SchematicError(f"{where}: {words[0]} has unknown model {model}")
    params = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        try:
            params[key.lower()] = number(value)
        except ValueError as error:
            raise SchematicError(f"{where}: {words[0]} {key}: {error}") from None
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: {words[0]} has no {key}")
    fingers = params.get("ng", 1)
    if fingers != int(fingers) or fingers < 1:
        raise SchematicError(f"{where}: {words[0]} has ng={fingers:g}, which is no whole number of fingers")
    if params.get("m", 1) != 1:
        raise SchematicError(f"{where}: {words[0]} uses m; draw fingers with ng instead")
    return Device(words[0], *nodes[:4], model, params, line_number)


def read(path, cell: str) -> Subcircuit:
    path = Path(path)
    circuits = parse(path.read_text(), str(path))
    if cell not in circuits:
        raise SchematicError(f"{path}: no subcircuit {cell}")
    return circuits[cell]
