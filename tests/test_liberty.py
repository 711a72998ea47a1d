"""The committed Liberty files: power attributes, level-shifter and isolation attributes, and the reader."""

from pathlib import Path

import pytest

from polsh import liberty

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow", "fast")

# The power-down functions that each cell's outputs must carry
POWER_DOWN = {"LSUP_X1": "!VDD + !VDDH + VSS", "ISOLO_X1": "!VDD + VSS"}


def committed(corner: str) -> liberty.Group:
    return liberty.read(ROOT / "lib" / f"polsh_{corner}.lib")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", sorted(POWER_DOWN))
def test_power_attributes_name_pg_pins_and_equal_the_planned_ones(corner, cell):
    liberty.check_power_attributes(committed(corner), cell, POWER_DOWN[cell])


@pytest.mark.parametrize("corner", CORNERS)
def test_every_signal_pin_has_its_supplies(corner):
    library_group = committed(corner)
    for cell in library_group.children("cell"):
        pg_pins = {group.names[0] for group in cell.children("pg_pin")}
        for pin in cell.children("pin"):
            assert pin.attributes.get("related_power_pin") in pg_pins, (cell.names, pin.names)
            assert pin.attributes.get("related_ground_pin") in pg_pins, (cell.names, pin.names)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_level_shifter_says_what_it_shifts(corner):
    cell = committed(corner).child("cell", "LSUP_X1")
    assert cell.attributes["is_level_shifter"] == "true"
    assert cell.attributes["level_shifter_type"] == "LH"
    assert cell.complex["input_voltage_range"] == [["1.08", "1.32"]]
    assert cell.complex["output_voltage_range"] == [["3", "3.3"]]
    data = cell.child("pin", "A")
    assert data.attributes["level_shifter_data_pin"] == "true"
    assert data.attributes["input_signal_level"] == "VDD"
    assert cell.child("pin", "X").attributes["related_power_pin"] == "VDDH"


@pytest.mark.parametrize("corner", CORNERS)
def test_the_isolation_cell_names_its_enable_and_data(corner):
    cell = committed(corner).child("cell", "ISOLO_X1")
    assert cell.attributes["is_isolation_cell"] == "true"
    assert cell.child("pin", "ISO").attributes["isolation_cell_enable_pin"] == "true"
    assert cell.child("pin", "A").attributes["isolation_cell_data_pin"] == "true"
    assert "isolation_cell_data_pin" not in cell.child("pin", "ISO").attributes
    assert "isolation_cell_enable_pin" not in cell.child("pin", "A").attributes


SHIFTER = """library (case) {
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  cell (LSUP_X1) {
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VDDH) { pg_type : primary_power; voltage_name : VDDH; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) { direction : input; input_signal_level : VDD; }
    pin (X) { direction : output; function : "A"; power_down_function : "!VDD + !VDDH + VSS"; }
  }
}
"""


def test_the_case_itself_passes():
    liberty.check_power_attributes(liberty.parse(SHIFTER), "LSUP_X1", "VSS + !VDDH + !VDD")


@pytest.mark.parametrize("change, message", [
    (("\"!VDD + !VDDH + VSS\"", "\"!VDD + !VDDX + VSS\""), "names VDDX"),
    (("\"!VDD + !VDDH + VSS\"", "\"!VDD + VSS\""), "is not"),
    (("\"!VDD + !VDDH + VSS\"", "\"!VDD + !VDDH +\""), "ends too early"),
    (("input_signal_level : VDD;", "input_signal_level : VDDF;"), "VDDF of A is no pg_pin"),
    (("  voltage_map (VDDH, 3.3);\n", ""), "VDDH has no voltage_map"),
    (("power_down_function : \"!VDD + !VDDH + VSS\"; ", ""), "has no power_down_function"),
])
def test_each_wrong_attribute_is_refused(change, message):
    text = SHIFTER.replace(*change)
    assert text != SHIFTER
    with pytest.raises(Exception, match=message):
        liberty.check_power_attributes(liberty.parse(text), "LSUP_X1", "!VDD + !VDDH + VSS")


@pytest.mark.parametrize("text", [
    SHIFTER.replace("cell (LSUP_X1) {", "cell (LSUP_X1)", 1),
    SHIFTER[:-3],
    SHIFTER.replace("direction : input;", "direction input;"),
    SHIFTER + "library (second) { }\n",
    "",
])
def test_garbled_liberty_is_refused(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no Liberty file"):
        liberty.read(tmp_path / "polsh_typ.lib")
