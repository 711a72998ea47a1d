"""LEF abstracts written from a small drawn cell."""

import pytest

from polsh.drawing import Drawing
from polsh.lef import LefError, cell_abstract, site_abstract
from polsh.template import Frame

DIRECTIONS = {"A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}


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
    assert "SIZE 4.800 BY 6.720 ;" in cell_abstract(small_cell(tmp_path), "T", DIRECTIONS)


def test_site_is_the_template_site(tmp_path):
    assert "SITE polsh_site ;" in cell_abstract(small_cell(tmp_path), "T", DIRECTIONS)


def test_every_port_is_a_pin(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", DIRECTIONS)
    assert [line for line in text.splitlines() if line.startswith("  PIN ")] == \
        ["  PIN A", "  PIN VDD", "  PIN VSS"]


def test_pin_covers_its_labelled_metal(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", DIRECTIONS)
    pin = text[text.index("  PIN A"):text.index("  END A")]
    assert "RECT 1.000 3.000 1.300 3.500 ;" in pin


def test_pin_takes_its_direction(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", DIRECTIONS)
    pin = text[text.index("  PIN A"):text.index("  END A")]
    assert "DIRECTION INPUT ;" in pin


def test_ground_rail_is_an_abutment_pin(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", DIRECTIONS)
    pin = text[text.index("  PIN VSS"):text.index("  END VSS")]
    assert "USE GROUND ;" in pin and "SHAPE ABUTMENT ;" in pin


def test_unlabelled_metal_is_an_obstruction(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", DIRECTIONS)
    obstruction = text[text.index("  OBS"):]
    assert "RECT 2.000 2.000 3.000 2.200 ;" in obstruction


def test_labelled_metal_is_no_obstruction(tmp_path):
    text = cell_abstract(small_cell(tmp_path), "T", DIRECTIONS)
    assert "1.000 3.000 1.300 3.500" not in text[text.index("  OBS"):]


def test_port_without_label_is_refused(tmp_path):
    with pytest.raises(LefError, match="ports without a label: B"):
        cell_abstract(small_cell(tmp_path), "T", {**DIRECTIONS, "B": "INPUT"})


def test_label_that_is_no_port_is_refused(tmp_path):
    with pytest.raises(LefError, match="label C is no port"):
        cell_abstract(small_cell(tmp_path, label="C"), "T", DIRECTIONS)


def test_missing_outline_is_refused(tmp_path):
    with pytest.raises(LefError, match="no outline"):
        cell_abstract(small_cell(tmp_path, outline=False), "T", DIRECTIONS)


def test_missing_cell_is_refused(tmp_path):
    with pytest.raises(LefError, match="no cell NO_CELL"):
        cell_abstract(small_cell(tmp_path), "NO_CELL", DIRECTIONS)


def rails_only(tmp_path, *outline):
    drawing = Drawing(Frame.of_sites("T", 10))
    drawing.box("prBoundaryboundary", *outline)
    drawing.rails()
    drawing.finish()
    return drawing.write(tmp_path / "T.gds")


def test_height_off_the_template_is_refused(tmp_path):
    gds = rails_only(tmp_path, 0, 0, 4.8, 6.30)
    with pytest.raises(LefError, match="height 6.300"):
        cell_abstract(gds, "T", {"VDD": "INOUT", "VSS": "INOUT"})


def test_outline_off_the_origin_is_refused(tmp_path):
    gds = rails_only(tmp_path, 0.48, 0, 5.28, 6.72)
    with pytest.raises(LefError, match="origin"):
        cell_abstract(gds, "T", {"VDD": "INOUT", "VSS": "INOUT"})


def test_site_is_one_site_by_the_row_height():
    assert "SIZE 0.480 BY 6.720 ;" in site_abstract()
