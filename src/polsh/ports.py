"""The ports and macro class of every cell, declared once."""

from dataclasses import dataclass

from .schematic import Subcircuit

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")


class PortError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    direction: str
    use: str = "SIGNAL"
    rail: bool = False

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise PortError(f"direction {self.direction} is none of {', '.join(DIRECTIONS)}")
        if self.use not in USES:
            raise PortError(f"use {self.use} is none of {', '.join(USES)}")
        if self.rail and not self.supply:
            raise PortError("a rail must be a POWER or GROUND port")

    @property
    def supply(self) -> bool:
        return self.use != "SIGNAL"


@dataclass(frozen=True)
class Declaration:
    macro_class: str
    ports: dict


INPUT = Port("INPUT")
OUTPUT = Port("OUTPUT")
POWER = Port("INOUT", "POWER")
POWER_RAIL = Port("INOUT", "POWER", rail=True)
GROUND_RAIL = Port("INOUT", "GROUND", rail=True)

CELLS = {
    "TAP": Declaration("CORE WELLTAP", {"VDD": POWER_RAIL, "VSS": GROUND_RAIL}),
    "LSUP_X1": Declaration("CORE", {"A": INPUT, "X": OUTPUT, "VDD": POWER_RAIL, "VDDH": POWER,
                                    "VSS": GROUND_RAIL}),
    "ISOLO_X1": Declaration("CORE", {"A": INPUT, "ISO": INPUT, "X": OUTPUT, "VDD": POWER_RAIL,
                                     "VSS": GROUND_RAIL}),
}


def declaration(cell: str) -> Declaration:
    if cell not in CELLS:
        raise PortError(f"{cell}: no port declaration in polsh.ports")
    return CELLS[cell]


def checked(circuit: Subcircuit) -> dict:
    """The cell's declared ports by name, in the order of its schematic."""
    declared = declaration(circuit.name).ports
    for port in circuit.ports:
        if port not in declared:
            raise PortError(f"{circuit.name}: schematic port {port} is not declared in polsh.ports")
    for port in declared:
        if port not in circuit.ports:
            raise PortError(f"{circuit.name}: declared port {port} is no port of the schematic")
    return {port: declared[port] for port in circuit.ports}
