"""Figures of the IHP kit's own cells, measured from the kit's GDS files.

We measure how far the kit's standard cells reach past their VSS edge, and the
size, pitch, heights and thick-oxide gate lengths of the kit's sg13g2_LevelUp,
so that our docs and our row template quote measured figures.
"""

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .devices import layer_map, region

KIT = "ihp-sg13g2"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
IO_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"

REACH_LAYERS = ("Activ", "Cont", "pSD", "GatPoly")
LEVEL_UP = "sg13g2_LevelUp"
GATE_DECODE = "sg13g2_GateDecode"
BOTTOM_RAIL = "iovdd"
TOP_RAIL = "vdd"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reach:
    """Greatest distance by which a layer reaches below the prBoundary's bottom edge."""
    layer: str
    distance: float
    cell: str
    cells: int
    without: tuple


@dataclass(frozen=True)
class LevelUp:
    box: tuple
    pitch: float
    rail_height: float
    activ_span: tuple
    metal1_span: tuple
    gate_lengths: tuple

    @property
    def width(self) -> float:
        return round(self.box[2] - self.box[0], 6)

    @property
    def height(self) -> float:
        return round(self.box[3] - self.box[1], 6)

    @property
    def area(self) -> float:
        return round(self.width * self.height, 6)

    @property
    def pitch_area(self) -> float:
        return round(self.pitch * self.rail_height, 6)

    @property
    def activ_pitch_area(self) -> float:
        return round(self.pitch * (self.activ_span[1] - self.activ_span[0]), 6)


def kit_path(relative: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / KIT / relative


def read(gds) -> db.Layout:
    path = Path(gds)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"{path}: cannot be read ({error})") from None
    if layout.cells() == 0:
        raise KitError(f"{path}: holds no cells")
    return layout


def layer_index(layout: db.Layout, name: str):
    return layout.find_layer(*layer_map()[name])


def shapes(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return region(layout, cell, layer_map()[name])


def needed(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    region = shapes(layout, cell, name)
    if region.is_empty():
        raise KitError(f"{cell.name} has no shapes on {name}")
    return region


def find_cell(layout: db.Layout, name: str) -> db.Cell:
    cell = layout.cell(name)
    if cell is None:
        raise KitError(f"no cell {name} in the library")
    return cell


def microns(layout: db.Layout, value: int) -> float:
    return round(value * layout.dbu, 6)


def vss_reach(gds=None) -> dict:
    """Reach of each drawing layer in REACH_LAYERS below the VSS edge, over every cell.

    The cells of the library are its top cells, and each is measured through its
    hierarchy. Every one of them must have a prBoundary.
    """
    layout = read(gds if gds is not None else kit_path(STDCELL_GDS))
    cells = sorted(layout.top_cells(), key=lambda cell: cell.name)

    # VSS edge of each cell
    edges = {}
    for cell in cells:
        outline = shapes(layout, cell, "prBoundaryboundary")
        if outline.is_empty():
            raise KitError(f"{cell.name} has no prBoundary, so its VSS edge is unknown")
        edges[cell.name] = outline.bbox().bottom

    reaches = {}
    for layer in REACH_LAYERS:
        distances = {}
        without = []
        for cell in cells:
            region = shapes(layout, cell, f"{layer}drawing")
            if region.is_empty():
                without.append(cell.name)
            else:
                distances[cell.name] = edges[cell.name] - region.bbox().bottom
        if not distances:
            raise KitError(f"no cell has shapes on {layer}")
        greatest = max(distances.values())
        setters = [name for name, distance in distances.items() if distance == greatest]
        reaches[layer] = Reach(layer, microns(layout, greatest), setters[0], len(setters), tuple(without))
    return reaches


def level_up(gds=None) -> LevelUp:
    layout = read(gds if gds is not None else kit_path(IO_GDS))
    cell = find_cell(layout, LEVEL_UP)
    box = cell.bbox()
    activ = needed(layout, cell, "Activdrawing").bbox()
    metal1 = needed(layout, cell, "Metal1drawing").bbox()
    return LevelUp(
        box=tuple(microns(layout, value) for value in (box.left, box.bottom, box.right, box.top)),
        pitch=microns(layout, level_up_pitch(layout, cell)),
        rail_height=microns(layout, rail_height(layout, cell)),
        activ_span=(microns(layout, activ.bottom), microns(layout, activ.top)),
        metal1_span=(microns(layout, metal1.bottom), microns(layout, metal1.top)),
        gate_lengths=tuple(sorted({microns(layout, length) for length in thick_gate_lengths(layout, cell)})),
    )


def level_up_pitch(layout: db.Layout, cell: db.Cell) -> int:
    """Distance between the origins of the two LevelUp instances in GateDecode."""
    decode = find_cell(layout, GATE_DECODE)
    origins = []
    for instance in decode.each_inst():
        if instance.cell_index == cell.cell_index():
            origins += [trans.disp for trans in instance.cell_inst.each_cplx_trans()]
    if len(origins) != 2:
        raise KitError(f"{GATE_DECODE} holds {len(origins)} instances of {LEVEL_UP}, not two")
    first, second = origins
    if first.y != second.y:
        raise KitError(f"the two {LEVEL_UP} instances in {GATE_DECODE} are at different y, "
                       f"{microns(layout, first.y)} and {microns(layout, second.y)} um")
    return abs(second.x - first.x)


def rail_height(layout: db.Layout, cell: db.Cell) -> int:
    """Distance from the iovdd label up to the vdd label on Metal1."""
    index = layer_index(layout, "Metal1text")
    labels = {}
    if index is not None:
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                labels.setdefault(text.string, []).append(text.trans.disp.y)
            iterator.next()
    for net in (BOTTOM_RAIL, TOP_RAIL):
        if len(labels.get(net, [])) != 1:
            raise KitError(f"{cell.name} has {len(labels.get(net, []))} labels {net} on Metal1, not one")
    height = labels[TOP_RAIL][0] - labels[BOTTOM_RAIL][0]
    if height <= 0:
        raise KitError(f"{cell.name}: the {TOP_RAIL} label is not above the {BOTTOM_RAIL} label")
    return height


def thick_gate_lengths(layout: db.Layout, cell: db.Cell) -> list:
    """Length of each gate under ThickGateOx, along the side where source and drain touch it."""
    activ = needed(layout, cell, "Activdrawing")
    poly = needed(layout, cell, "GatPolydrawing")
    oxide = needed(layout, cell, "ThickGateOxdrawing")
    gates = (activ & poly).merged().overlapping(oxide)
    if gates.is_empty():
        raise KitError(f"{cell.name} has no gate under ThickGateOx")
    partial = gates.not_inside(oxide)
    if not partial.is_empty():
        raise KitError(f"{cell.name}: gate at {partial.bbox().to_dtype(layout.dbu)} is partly under ThickGateOx")
    diffusion = activ - poly

    lengths = []
    for polygon in gates.each():
        where = polygon.bbox().to_dtype(layout.dbu)
        if not polygon.is_box():
            raise KitError(f"{cell.name}: gate at {where} is not a rectangle")
        gate = db.Region(polygon)
        # Give the mode, because Region.sized(1, 0) is read as a size of 1 in mode 0
        across_x = not (gate.sized(1, 0, 2) & diffusion).is_empty()
        across_y = not (gate.sized(0, 1, 2) & diffusion).is_empty()
        if across_x == across_y:
            sides = "on both axes" if across_x else "nowhere"
            raise KitError(f"{cell.name}: source and drain touch the gate at {where} {sides}")
        box = polygon.bbox()
        lengths.append(box.width() if across_x else box.height())
    return lengths


def table(reaches: dict, cell: LevelUp) -> str:
    rows = []
    for reach in reaches.values():
        note = reach.cell if reach.cells == 1 else f"{reach.cell} and {reach.cells - 1} more"
        if reach.without:
            note += f", no {reach.layer} in {' '.join(reach.without)}"
        rows.append((f"{reach.layer} reach below the VSS edge", f"{reach.distance:.3f}", "um", note))
    rows += [
        ("LevelUp box width", f"{cell.width:.3f}", "um", f"{cell.box[0]:.3f} to {cell.box[2]:.3f}"),
        ("LevelUp box height", f"{cell.height:.3f}", "um", f"{cell.box[1]:.3f} to {cell.box[3]:.3f}"),
        ("LevelUp box area", f"{cell.area:.3f}", "um2", ""),
        ("LevelUp pitch", f"{cell.pitch:.3f}", "um", f"in {GATE_DECODE}"),
        ("LevelUp height between rail centres", f"{cell.rail_height:.3f}", "um", f"{BOTTOM_RAIL} to {TOP_RAIL}"),
        ("LevelUp Activ span", f"{cell.activ_span[1] - cell.activ_span[0]:.3f}", "um",
         f"{cell.activ_span[0]:.3f} to {cell.activ_span[1]:.3f}"),
        ("LevelUp Metal1 span", f"{cell.metal1_span[1] - cell.metal1_span[0]:.3f}", "um",
         f"{cell.metal1_span[0]:.3f} to {cell.metal1_span[1]:.3f}"),
        ("LevelUp area, pitch by rail height", f"{cell.pitch_area:.3f}", "um2", ""),
        ("LevelUp area, pitch by Activ span", f"{cell.activ_pitch_area:.3f}", "um2", ""),
        ("LevelUp thick-oxide gate lengths", " ".join(f"{length:.3f}" for length in cell.gate_lengths), "um", ""),
    ]
    name_width = max(len(row[0]) for row in rows)
    value_width = max(len(row[1]) for row in rows)
    return "\n".join(f"{name:<{name_width}}  {value:>{value_width}}  {unit:<3}  {note}".rstrip()
                     for name, value, unit, note in rows)


def main() -> None:
    print(table(vss_reach(), level_up()))
