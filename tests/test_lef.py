"""LEF abstracts written from a small drawn cell."""

import klayout.db as db
import pytest

from polsh.drawing import Drawing
from polsh.lef import LefError, cell_abstract, site_abstract, write
from polsh.ports import CELLS, GROUND_RAIL, INPUT, POWER_RAIL, Port
from polsh.template import Frame

PORTS = {"A": INPUT, "VDD": POWER_RAIL, "VSS": GROUND_RAIL}
RAILS = {"VDD": POWER_RAIL, "VSS": GROUND_RAIL}


def small_cell(path, outline: bool = True, label: str = "A") -> str:
    """Outline, rails, a Metal1 pad labelled as a port and an unlabelled Metal1 wire."""
    drawing = Drawing(Frame.of_sites("T", 10))
    if outline:
        drawing.outline()
    drawing.rails()
    drawing.port(label, 1, drawing.metal(1, 1.0, 3.0, 1.3, 3.5))
    drawing.metal(1, 2.0, 2.0, 3.0, 2.2)
    drawing.finish()
    return str(drawing.write(path / "T.gds"))


def test_size_is_the_outline(tmp_path):
    assert "SIZE 4.800 BY 6.720 ;" in cell_abstract(small_cell(tmp_path), "T", PORTS)


def test_site_is_the_template_site(tmp_path):
    assert "SITE polsh_site ;" in cell_abstract(small_cell(tmp_path), "T", PORTS)


def test_every_port_is_a_pin(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", PORTS)
    assert [line for line in text.splitlines() if line.startswith("  PIN ")] == \
        ["  PIN A", "  PIN VDD", "  PIN VSS"]


def test_pin_covers_its_labelled_metal(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", PORTS)
    pin = text[text.index("  PIN A"):text.index("  END A")]
    assert "RECT 1.000 3.000 1.300 3.500 ;" in pin


def test_pin_takes_its_direction(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", PORTS)
    pin = text[text.index("  PIN A"):text.index("  END A")]
    assert "DIRECTION INPUT ;" in pin


def test_ground_rail_is_an_abutment_pin(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", PORTS)
    pin = text[text.index("  PIN VSS"):text.index("  END VSS")]
    assert "USE GROUND ;" in pin and "SHAPE ABUTMENT ;" in pin


def test_unlabelled_metal_is_an_obstruction(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", PORTS)
    obstruction = text[text.index("  OBS"):]
    assert "RECT 2.000 2.000 3.000 2.200 ;" in obstruction


def test_labelled_metal_is_no_obstruction(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", PORTS)
    assert "1.000 3.000 1.300 3.500" not in text[text.index("  OBS"):]


def test_port_without_label_is_refused(tmp_path):
    with pytest.raises(LefError, match="ports without a label: B"):
        cell_abstract(small_cell(tmp_path), "T", {**PORTS, "B": INPUT})


def test_label_that_is_no_port_is_refused(tmp_path):
    with pytest.raises(LefError, match="label C is no port"):
        cell_abstract(small_cell(tmp_path, label="C"), "T", PORTS)


def cell_with_label_at(path, x: float) -> str:
    """The small cell with A's label at x on the height of its pad, whose right edge is at 1.300 um."""
    drawing = Drawing(Frame.of_sites("T", 10))
    drawing.outline()
    drawing.rails()
    drawing.metal(1, 1.0, 3.0, 1.3, 3.5)
    drawing.port("A", 1, db.DBox(x, 3.25, x, 3.25))
    drawing.finish()
    return str(drawing.write(path / "T.gds"))


def test_label_on_the_edge_of_its_metal_is_read(tmp_path):
    text = cell_abstract(cell_with_label_at(tmp_path, 1.300), "T", PORTS)
    assert "RECT 1.000 3.000 1.300 3.500 ;" in pin_text(text, "A")


def test_label_two_database_units_off_its_metal_is_refused(tmp_path):
    with pytest.raises(LefError, match="label A on Metal1 is not on Metal1"):
        cell_abstract(cell_with_label_at(tmp_path, 1.302), "T", PORTS)


def test_missing_outline_is_refused(tmp_path):
    with pytest.raises(LefError, match="no outline"):
        cell_abstract(small_cell(tmp_path, outline=False), "T", PORTS)


def test_missing_cell_is_refused(tmp_path):
    with pytest.raises(LefError, match="no cell NO_CELL"):
        cell_abstract(small_cell(tmp_path), "NO_CELL", PORTS)


def rails_only(tmp_path, *outline):
    drawing = Drawing(Frame.of_sites("T", 10))
    drawing.box("prBoundaryboundary", *outline)
    drawing.rails()
    drawing.finish()
    return drawing.write(tmp_path / "T.gds")


def test_height_off_the_template_is_refused(tmp_path):
    gds = rails_only(tmp_path, 0, 0, 4.8, 6.30)
    with pytest.raises(LefError, match="height 6.300"):
        cell_abstract(gds, "T", RAILS)


def test_outline_off_the_origin_is_refused(tmp_path):
    gds = rails_only(tmp_path, 0.48, 0, 5.28, 6.72)
    with pytest.raises(LefError, match="origin"):
        cell_abstract(gds, "T", RAILS)


def level_shifter(path) -> str:
    """Rails and a Metal1 pad for each other port of LSUP_X1, under its name."""
    drawing = Drawing(Frame.of_sites("LSUP_X1", 10))
    drawing.outline()
    drawing.rails()
    for index, net in enumerate(("A", "X", "VDDH")):
        left = 1.0 + index
        drawing.port(net, 1, drawing.metal(1, left, 3.0, left + 0.3, 3.5))
    drawing.finish()
    return str(drawing.write(path / "LSUP_X1.gds"))


def pin_text(text: str, net: str) -> str:
    return text[text.index(f"  PIN {net}\n"):text.index(f"  END {net}\n")]


def test_output_port_is_an_output_pin(tmp_path):
    text = cell_abstract(level_shifter(tmp_path), "LSUP_X1", CELLS["LSUP_X1"].ports)
    assert "DIRECTION OUTPUT ;" in pin_text(text, "X") and "USE SIGNAL ;" in pin_text(text, "X")


def test_ground_port_is_a_ground_pin(tmp_path):
    text = cell_abstract(level_shifter(tmp_path), "LSUP_X1", CELLS["LSUP_X1"].ports)
    assert "DIRECTION INOUT ;" in pin_text(text, "VSS") and "USE GROUND ;" in pin_text(text, "VSS")


def test_power_rail_is_an_abutment_pin(tmp_path):
    text = cell_abstract(level_shifter(tmp_path), "LSUP_X1", CELLS["LSUP_X1"].ports)
    assert "USE POWER ;" in pin_text(text, "VDD") and "SHAPE ABUTMENT ;" in pin_text(text, "VDD")


def test_supply_off_the_rails_is_no_abutment_pin(tmp_path):
    text = cell_abstract(level_shifter(tmp_path), "LSUP_X1", CELLS["LSUP_X1"].ports)
    assert "USE POWER ;" in pin_text(text, "VDDH") and "SHAPE ABUTMENT" not in pin_text(text, "VDDH")


def test_signals_come_before_supplies(tmp_path):
    text = cell_abstract(level_shifter(tmp_path), "LSUP_X1", CELLS["LSUP_X1"].ports)
    assert [line for line in text.splitlines() if line.startswith("  PIN ")] == \
        ["  PIN A", "  PIN X", "  PIN VDD", "  PIN VDDH", "  PIN VSS"]


def test_declaration_wins_over_the_port_name(tmp_path):
    ports = {"V12": Port("OUTPUT", "POWER"), **RAILS}
    text = cell_abstract(small_cell(tmp_path, label="V12"), "T", ports)
    assert "DIRECTION OUTPUT ;" in pin_text(text, "V12") and "USE POWER ;" in pin_text(text, "V12")


def test_welltap_takes_its_declared_class(tmp_path):
    drawing = Drawing(Frame.of_sites("TAP", 3))
    drawing.outline()
    drawing.rails()
    drawing.finish()
    gds = drawing.write(tmp_path / "TAP.gds")
    declaration = CELLS["TAP"]
    assert "CLASS CORE WELLTAP ;" in cell_abstract(gds, "TAP", declaration.ports, declaration.macro_class)


def test_write_makes_missing_folders(tmp_path):
    path = write(tmp_path / "new" / "nested" / "T.lef", site_abstract())
    assert path.read_text() == site_abstract()


def test_site_is_one_site_by_the_row_height():
    assert "SIZE 0.480 BY 6.720 ;" in site_abstract()
