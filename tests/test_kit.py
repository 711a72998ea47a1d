"""Figures of the kit's cells, on small drawn libraries and on the kit's own GDS."""

import os

import klayout.db as db
import pytest

from polsh import template
from polsh.__main__ import main
from polsh.devices import layer_map
from polsh.kit import IO_GDS, REACH_LAYERS, STDCELL_GDS, KitError, kit_path, level_up, table, vss_reach

HEIGHT = 3.78


def draw(layout: db.Layout, cell: db.Cell, name: str, left, bottom, right, top) -> None:
    cell.shapes(layout.layer(*layer_map()[name])).insert(db.DBox(left, bottom, right, top))


def label(layout: db.Layout, cell: db.Cell, text: str, x: float, y: float) -> None:
    cell.shapes(layout.layer(*layer_map()["Metal1text"])).insert(db.DText(text, x, y))


def standard_cell(layout: db.Layout, name: str, bottoms: dict, outline: bool = True) -> db.Cell:
    """A cell on a prBoundary from y = 0 with one shape per layer, from 0.5 um or the given bottom.

    A layer given None is left out.
    """
    cell = layout.create_cell(name)
    if outline:
        draw(layout, cell, "prBoundaryboundary", 0, 0, 2.0, HEIGHT)
    for layer, bottom in ({layer: 0.5 for layer in REACH_LAYERS} | bottoms).items():
        if bottom is None:
            continue
        draw(layout, cell, f"{layer}drawing", 0.5, bottom, 1.5, 1.0)
    return cell


def write(layout: db.Layout, path) -> str:
    layout.write(str(path))
    return str(path)


def library(path, cells: list, outline: bool = True) -> str:
    layout = db.Layout()
    for name, bottoms in cells:
        standard_cell(layout, name, bottoms, outline)
    return write(layout, path / "stdcell.gds")


@pytest.mark.parametrize("reaches, cell", [((0.10, 0.20), "CELL_B"), ((0.20, 0.10), "CELL_A")])
@pytest.mark.parametrize("order", [1, -1])
def test_greatest_reach_names_its_cell(tmp_path, reaches, cell, order):
    cells = [("CELL_A", {"Activ": -reaches[0]}), ("CELL_B", {"Activ": -reaches[1]})][::order]
    reach = vss_reach(library(tmp_path, cells))["Activ"]
    assert (reach.distance, reach.cell, reach.cells) == (0.20, cell, 1)


def test_layer_inside_the_edge_reaches_negative(tmp_path):
    cells = [("CELL_A", {"Activ": -0.15, "GatPoly": 0.22}), ("CELL_B", {"GatPoly": 0.30})]
    reach = vss_reach(library(tmp_path, cells))["GatPoly"]
    assert (reach.distance, reach.cell) == (-0.22, "CELL_A")


def test_reach_counts_every_cell_at_the_greatest(tmp_path):
    cells = [("CELL_A", {"pSD": -0.18}), ("CELL_B", {"pSD": -0.18}), ("CELL_C", {"pSD": -0.17})]
    reach = vss_reach(library(tmp_path, cells))["pSD"]
    assert (reach.distance, reach.cell, reach.cells) == (0.18, "CELL_A", 2)


def test_reach_follows_the_hierarchy(tmp_path):
    layout = db.Layout()
    part = layout.create_cell("PART")
    draw(layout, part, "Contdrawing", 0, 0, 0.16, 0.16)
    top = standard_cell(layout, "CELL_A", {"Cont": 0.5})
    top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(0.7, -0.08)))
    assert vss_reach(write(layout, tmp_path / "stdcell.gds"))["Cont"].distance == 0.08


def test_cell_without_a_layer_is_listed(tmp_path):
    cells = [("CELL_A", {"GatPoly": 0.2}), ("CELL_B", {"GatPoly": None})]
    reach = vss_reach(library(tmp_path, cells))["GatPoly"]
    assert (reach.distance, reach.without) == (-0.2, ("CELL_B",))


def test_layer_in_no_cell_fails(tmp_path):
    with pytest.raises(KitError, match="no cell has shapes on Cont"):
        vss_reach(library(tmp_path, [("CELL_A", {"Cont": None}), ("CELL_B", {"Cont": None})]))


def test_cell_without_boundary_fails(tmp_path):
    layout = db.Layout()
    standard_cell(layout, "CELL_A", {"Activ": -0.15})
    standard_cell(layout, "CELL_B", {"Activ": -0.15}, outline=False)
    with pytest.raises(KitError, match="CELL_B has no prBoundary"):
        vss_reach(write(layout, tmp_path / "stdcell.gds"))


@pytest.mark.parametrize("measure", [vss_reach, level_up])
def test_missing_file_fails(tmp_path, measure):
    with pytest.raises(KitError, match="no such file"):
        measure(tmp_path / "none.gds")


@pytest.mark.parametrize("measure", [vss_reach, level_up])
def test_garbled_file_fails(tmp_path, measure):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    with pytest.raises(KitError, match="cannot be read"):
        measure(path)


@pytest.mark.parametrize("measure", [vss_reach, level_up])
def test_missing_pdk_root_fails(monkeypatch, measure):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        measure()


def test_command_fails_with_the_message(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="kit: PDK_ROOT is not set"):
        main(["kit"])


def level_shifter(layout: db.Layout, vertical: bool = True, oxide: bool = True) -> db.Cell:
    """A LevelUp with one thick gate 0.3 um wide and 0.45 um long, rails 6.0 um apart."""
    cell = layout.create_cell("sg13g2_LevelUp")
    draw(layout, cell, "Metal1drawing", 0, -0.1, 2.0, 6.1)
    label(layout, cell, "iovdd", 1.0, 0)
    label(layout, cell, "vdd", 1.0, 6.0)
    if vertical:
        draw(layout, cell, "Activdrawing", 0, 1.0, 1.5, 1.3)
        draw(layout, cell, "GatPolydrawing", 0.5, 0.8, 0.95, 1.5)
    else:
        draw(layout, cell, "Activdrawing", 1.0, -0.2, 1.3, 1.5)
        draw(layout, cell, "GatPolydrawing", 0.8, 0.5, 1.5, 0.95)
    if oxide:
        draw(layout, cell, "ThickGateOxdrawing", -0.3, -0.5, 2.3, 2.0)
    return cell


def io_library(path, origins=((0, 0), (2.0, 0)), vertical: bool = True, oxide: bool = True,
               shifter: bool = True) -> str:
    layout = db.Layout()
    decode = layout.create_cell("sg13g2_GateDecode")
    if shifter:
        cell = level_shifter(layout, vertical, oxide)
        for x, y in origins:
            decode.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return write(layout, path / "io.gds")


def test_level_up_pitch_is_the_drawn_one(tmp_path):
    assert level_up(io_library(tmp_path, origins=((1.2, -19.5), (3.5, -19.5)))).pitch == 2.3


def test_level_up_figures(tmp_path):
    cell = level_up(io_library(tmp_path))
    assert cell.box == (-0.3, -0.5, 2.3, 6.1)
    assert (cell.rail_height, cell.activ_span, cell.metal1_span) == (6.0, (1.0, 1.3), (-0.1, 6.1))
    assert (cell.pitch_area, cell.activ_pitch_area) == (12.0, 0.6)


def test_level_up_array_counts_each_instance(tmp_path):
    layout = db.Layout()
    decode = layout.create_cell("sg13g2_GateDecode")
    cell = level_shifter(layout)
    decode.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(2.5, 0), db.DVector(0, 1), 2, 1))
    assert level_up(write(layout, tmp_path / "io.gds")).pitch == 2.5


@pytest.mark.parametrize("origins, message", [
    (((0, 0),), "holds 1 instances"),
    (((0, 0), (2.0, 0), (4.0, 0)), "holds 3 instances"),
    (((0, 0), (2.0, 0.005)), "different y"),
])
def test_other_than_two_level_ups_in_a_row_fails(tmp_path, origins, message):
    with pytest.raises(KitError, match=message):
        level_up(io_library(tmp_path, origins=origins))


def test_missing_level_up_fails(tmp_path):
    with pytest.raises(KitError, match="no cell sg13g2_LevelUp"):
        level_up(io_library(tmp_path, shifter=False))


def test_level_up_without_thick_oxide_fails(tmp_path):
    with pytest.raises(KitError, match="no shapes on ThickGateOxdrawing"):
        level_up(io_library(tmp_path, oxide=False))


@pytest.mark.parametrize("vertical", [True, False])
def test_gate_length_is_along_source_and_drain(tmp_path, vertical):
    assert level_up(io_library(tmp_path, vertical=vertical)).gate_lengths == (0.45,)


@pytest.fixture(scope="module")
def kit_reaches():
    return vss_reach(kit_path(STDCELL_GDS))


@pytest.fixture(scope="module")
def kit_level_up():
    return level_up(kit_path(IO_GDS))


def test_kit_reaches(kit_reaches):
    assert {layer: reach.distance for layer, reach in kit_reaches.items()} == \
        {"Activ": 0.15, "Cont": 0.08, "pSD": 0.18, "GatPoly": -0.22}


def test_kit_reaches_are_the_template_figures(kit_reaches):
    assert {layer: kit_reaches[layer].distance for layer in template.KIT_VSS_REACH} == template.KIT_VSS_REACH


def test_kit_level_up_area_by_hand(kit_level_up):
    assert kit_level_up.area == pytest.approx(4.75 * 20.04, abs=0.01)
    assert kit_level_up.pitch_area == pytest.approx(3.51 * 18.50, abs=0.01)


def test_kit_thick_gates_have_the_netlist_length(kit_level_up):
    assert kit_level_up.gate_lengths == (0.45,)


def test_kit_table(kit_reaches, kit_level_up):
    lines = table(kit_reaches, kit_level_up).splitlines()
    assert len(lines) == 14
    assert lines[7].split() == ["LevelUp", "pitch", "3.510", "um", "in", "sg13g2_GateDecode"]
