"""What the Liberty and Verilog views say about each cell beyond its measured tables."""

from dataclasses import dataclass

from . import logic, ports

LIBRARY = "polsh"

# Supply pins and the corner value that sets each. VSS is the ground of every cell.
SUPPLIES = {"VDD": "vdd", "VDDH": "vddh", "VDDF": "vddf", "VSS": None}
GROUND = "VSS"

# Table index: input slews (20 to 80%, ns) and output loads (pF)
SLEWS_NS = (0.02, 0.06, 0.15, 0.4, 1.0)
LOADS_PF = (0.001, 0.003, 0.008, 0.02, 0.05)

# Each Verilog specify delay is the table entry at this slew and load
SPECIFY_SLEW = 2
SPECIFY_LOAD = 2


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class Model:
    functions: dict
    levels: dict
    power_down: str
    level_shifter: str = ""
    isolation: tuple = ()
    area_only: bool = False


MODELS = {
    "TAP": Model(functions={}, levels={}, power_down="", area_only=True),
    "LSUP_X1": Model(functions={"X": "A"}, levels={"A": "VDD", "X": "VDDH"}, power_down="!VDD + !VDDH + VSS",
                     level_shifter="LH"),
    "ISOLO_X1": Model(functions={"X": "A & !ISO"}, levels={"A": "VDD", "ISO": "VDD", "X": "VDD"},
                      power_down="!VDD + VSS", isolation=("ISO", "A")),
}


def model(cell: str) -> Model:
    if cell not in MODELS:
        raise LibraryError(f"{cell}: no Liberty model in polsh.library")
    return MODELS[cell]


def supplies(cell: str) -> list:
    """The cell's supply pins, power first and ground last, in the order of its declaration."""
    declared = ports.declaration(cell).ports
    power = [pin for pin, port in declared.items() if port.use == "POWER"]
    ground = [pin for pin, port in declared.items() if port.use == "GROUND"]
    for pin in power + ground:
        if pin not in SUPPLIES:
            raise LibraryError(f"{cell}: supply pin {pin} has no corner value")
    return power + ground


def signal_pins(cell: str, direction: str) -> list:
    return [pin for pin, port in ports.declaration(cell).ports.items()
            if port.use == "SIGNAL" and port.direction == direction]


def level_supply(cell: str, direction: str) -> str:
    """The one supply that the levels of all the cell's inputs, or all its outputs, follow."""
    found = {model(cell).levels[pin] for pin in signal_pins(cell, direction)}
    if len(found) != 1:
        raise LibraryError(f"{cell}: the {direction.lower()} pins follow {len(found)} supplies, not one")
    return found.pop()


def voltage(supply: str, corner: dict) -> float:
    """A supply's value at a corner of the limits file."""
    if supply not in SUPPLIES:
        raise LibraryError(f"no supply {supply}")
    name = SUPPLIES[supply]
    if name is None:
        return 0.0
    if name == "vdd":
        return float(corner["vdd"])
    params = corner.get("params", {})
    if name not in params:
        raise LibraryError(f"corner {corner['name']} sets no {name}")
    return float(params[name])


def check(cell: str) -> Model:
    """The cell's model, held to its declared ports."""
    found = model(cell)
    inputs, outputs = signal_pins(cell, "INPUT"), signal_pins(cell, "OUTPUT")
    if sorted(found.functions) != sorted(outputs):
        raise LibraryError(f"{cell}: functions are given for {sorted(found.functions)}, outputs are {outputs}")
    pins = set(inputs)
    for output, expression in found.functions.items():
        unknown = logic.names(logic.parse(expression)) - pins
        if unknown:
            raise LibraryError(f"{cell}: function of {output} names {', '.join(sorted(unknown))}, no input")
    cell_supplies = supplies(cell)
    for pin in inputs + outputs:
        if found.levels.get(pin) not in cell_supplies:
            raise LibraryError(f"{cell}: {pin} has no supply of the cell as its level")
    if found.power_down:
        unknown = logic.names(logic.parse(found.power_down)) - set(cell_supplies)
        if unknown:
            raise LibraryError(f"{cell}: power_down_function names {', '.join(sorted(unknown))}, no supply pin")
    for enable in found.isolation:
        if enable not in inputs:
            raise LibraryError(f"{cell}: isolation pin {enable} is no input")
    return found
