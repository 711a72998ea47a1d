"""The port declarations and their check against the schematics."""

from pathlib import Path

import pytest

from polsh.ports import CELLS, Port, PortError, checked, declaration
from polsh.schematic import Subcircuit, read

CELL_SCHEMATICS = Path(__file__).parent.parent / "cells"


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_declarations_agree_with_the_committed_schematics(cell):
    circuit = read(CELL_SCHEMATICS / f"{cell}.spice", cell)
    assert list(checked(circuit)) == circuit.ports


def test_ports_come_in_the_order_of_the_schematic():
    ports = checked(Subcircuit("LSUP_X1", ["VSS", "VDDH", "VDD", "X", "A"]))
    assert list(ports) == ["VSS", "VDDH", "VDD", "X", "A"]


def test_level_shifter_ports_are_declared():
    ports = CELLS["LSUP_X1"].ports
    assert ports["A"] == Port("INPUT", "SIGNAL")
    assert ports["X"] == Port("OUTPUT", "SIGNAL")
    assert ports["VDDH"] == Port("INOUT", "POWER", rail=False)
    assert ports["VDD"] == Port("INOUT", "POWER", rail=True)
    assert ports["VSS"] == Port("INOUT", "GROUND", rail=True)


def test_macro_class_is_declared():
    assert declaration("TAP").macro_class == "CORE WELLTAP"
    assert declaration("LSUP_X1").macro_class == "CORE"


def test_schematic_port_without_declaration_is_refused():
    with pytest.raises(PortError, match="TAP: schematic port VDDH is not declared"):
        checked(Subcircuit("TAP", ["VDD", "VDDH", "VSS"]))


def test_declared_port_missing_from_the_schematic_is_refused():
    with pytest.raises(PortError, match="LSUP_X1: declared port VDDH is no port of the schematic"):
        checked(Subcircuit("LSUP_X1", ["A", "X", "VDD", "VSS"]))


def test_cell_without_declaration_is_refused():
    with pytest.raises(PortError, match="FILL: no port declaration"):
        checked(Subcircuit("FILL", ["VDD", "VSS"]))


def test_unknown_direction_is_refused():
    with pytest.raises(PortError, match="direction BIDIRECTIONAL"):
        Port("BIDIRECTIONAL")


def test_unknown_use_is_refused():
    with pytest.raises(PortError, match="use CLOCK"):
        Port("INPUT", "CLOCK")


def test_signal_rail_is_refused():
    with pytest.raises(PortError, match="rail"):
        Port("INPUT", "SIGNAL", rail=True)


def test_port_is_frozen():
    with pytest.raises(AttributeError):
        Port("INPUT").direction = "OUTPUT"
