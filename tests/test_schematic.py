"""Reading the hand-written schematics."""

from pathlib import Path

import pytest

from polsh.schematic import SchematicError, number, parse, read

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "schematic_good.spice"


def error_of(name: str) -> str:
    path = CASES / name
    with pytest.raises(SchematicError) as error:
        parse(path.read_text(), str(path))
    return str(error.value)


# A good subcircuit

def test_ports_are_read_in_order():
    assert read(GOOD, "INV_TEST").ports == ["A", "Y", "VDD", "VSS"]


def test_devices_are_read_in_order():
    assert [device.name for device in read(GOOD, "INV_TEST").devices] == ["XN", "XP"]


def test_nodes_and_model_are_read():
    device = read(GOOD, "INV_TEST").device("XN")
    assert (device.drain, device.gate, device.source, device.body) == ("Y", "A", "VSS", "VSS")
    assert device.model == "sg13_lv_nmos"


def test_sizes_are_in_micrometres():
    device = read(GOOD, "INV_TEST").device("XN")
    assert (device.width, device.length, device.fingers) == (0.5, 0.13, 1)


def test_nano_suffix_is_read():
    assert read(GOOD, "HV_TEST").device("XHV").width == 0.3


@pytest.mark.parametrize("text, value", [
    ("1f", 1e-15), ("1p", 1e-12), ("1n", 1e-9), ("1u", 1e-6), ("1m", 1e-3), ("1k", 1e3),
    ("1meg", 1e6), ("1g", 1e9), ("1t", 1e12), ("1MEG", 1e6), ("2.5G", 2.5e9), ("1", 1.0),
])
def test_every_spice_suffix_scales_its_number(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1x", "u", "1e", ""])
def test_unknown_suffix_or_no_digits_is_refused(text):
    with pytest.raises(ValueError):
        number(text)


@pytest.mark.parametrize("cell, name, thick", [("HV_TEST", "XHV", True), ("INV_TEST", "XN", False)])
def test_oxide_follows_the_model(cell, name, thick):
    assert read(GOOD, cell).device(name).thick is thick


def test_continuation_lines_join_their_device():
    device = read(GOOD, "INV_TEST").device("XP")
    assert (device.width, device.length, device.fingers) == (1.2, 0.13, 2)


def test_continued_device_keeps_its_first_line_number():
    assert read(GOOD, "INV_TEST").device("XP").line == 5


def test_every_subcircuit_is_returned():
    assert sorted(parse(GOOD.read_text())) == ["HV_TEST", "INV_TEST"]


def test_read_without_the_cell_is_refused():
    with pytest.raises(SchematicError, match="NO_CELL"):
        read(GOOD, "NO_CELL")


def test_missing_device_is_refused():
    with pytest.raises(SchematicError, match="XNONE"):
        read(GOOD, "INV_TEST").device("XNONE")


# Garbled inputs, each with the line that is wrong

@pytest.mark.parametrize("name, line, words", [
    ("schematic_few_nodes.spice", 3, "needs drain"),
    ("schematic_unknown_model.spice", 4, "unknown model nokit_nmos"),
    ("schematic_bad_number.spice", 3, "'abc' is not a number"),
    ("schematic_no_width.spice", 3, "has no w"),
    ("schematic_no_length.spice", 3, "has no l"),
    ("schematic_multiplier.spice", 3, "uses m"),
    ("schematic_outside.spice", 2, "outside a subcircuit"),
    ("schematic_stray_ends.spice", 4, ".ends without .subckt"),
    ("schematic_unreadable.spice", 3, "cannot read"),
])
def test_garbled_line_is_refused_with_its_number(name, line, words):
    message = error_of(name)
    assert f"{name}:{line}:" in message
    assert words in message


def test_stray_continuation_is_refused_with_its_number():
    assert "line 2" in error_of("schematic_stray_continuation.spice")


def test_subcircuit_without_ends_is_refused():
    assert "BAD has no .ends" in error_of("schematic_no_ends.spice")


def test_subcircuit_without_ends_names_its_line():
    assert "schematic_no_ends.spice:2:" in error_of("schematic_no_ends.spice")


def test_fractional_fingers_are_refused():
    error_of("schematic_half_finger.spice")


def test_subcircuit_defined_twice_is_refused():
    error_of("schematic_twice.spice")
