"""Rows of MOSFETs that share diffusion, and the well, implant and oxide around them.

A row places the kit's PCells left to right at one height. Two neighbours whose
end strips have the same geometry and the same net share that strip, and
elsewhere the row leaves the Activ spacing and joins equal nets in Metal1. Each
strip knows its net, so a cell is wired by net name rather than by coordinate.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import devices
from .drawing import Drawing
from .rules import rule
from .template import PSD_INSET, vss_limits
from .schematic import Device


class RowError(ValueError):
    pass


@dataclass
class Strip:
    """A source or drain contact strip: its net and its Metal1."""

    net: str
    box: db.DBox

    @property
    def x(self) -> float:
        return (self.box.left + self.box.right) / 2


@dataclass
class Row:
    placed: list = field(default_factory=list)
    strips: list = field(default_factory=list)

    @property
    def left(self) -> float:
        return min(p.activ.left for p in self.placed)

    @property
    def right(self) -> float:
        return max(p.activ.right for p in self.placed)

    @property
    def bottom(self) -> float:
        return min(p.activ.bottom for p in self.placed)

    @property
    def top(self) -> float:
        return max(p.activ.top for p in self.placed)

    def device(self, name: str) -> devices.Placed:
        for placed in self.placed:
            if placed.device.name == name:
                return placed
        raise RowError(f"no device {name} in the row")

    def gates(self, *names: str) -> list:
        return sorted((gate for name in names for gate in self.device(name).gates), key=lambda g: g.left)

    def net(self, name: str) -> list:
        """The strips of one net, left to right."""
        return [strip for strip in self.strips if strip.net == name]


def end_profile(placed: devices.Placed, layout: db.Layout, side: str) -> tuple:
    """The contacts and Activ of a device's end strip, relative to its outer Activ edge."""
    cell = layout.cell(placed.cell_index)
    activ = devices.region(layout, cell, devices.layer_map()["Activdrawing"]).bbox()
    strip = placed.contacts[0] if side == "left" else placed.contacts[-1]
    width = round((strip.right - strip.left) / layout.dbu)
    edge = activ.left if side == "left" else activ.right
    window = db.Box(edge, activ.bottom, edge + 2 * width, activ.top) if side == "left" else \
        db.Box(edge - 2 * width, activ.bottom, edge, activ.top)
    shapes = []
    for name in ("Activdrawing", "Contdrawing"):
        region = devices.region(layout, cell, devices.layer_map()[name]) & db.Region(window)
        for polygon in region.each():
            box = polygon.bbox().moved(-edge, 0)
            if side == "right":
                box = db.Box(-box.right, box.bottom, -box.left, box.top)
            shapes.append((name, box.left, box.bottom, box.right, box.top))
    return tuple(sorted(shapes))


def orientations(device: Device, drain_first: bool = False) -> list:
    """Net of each strip, left to right, with the source first and with the drain first, or the other
    way round when drain_first is set."""
    count = device.fingers + 1
    first = [device.source if i % 2 == 0 else device.drain for i in range(count)]
    second = [device.drain if i % 2 == 0 else device.source for i in range(count)]
    if first == second:
        return [first]
    return [second, first] if drain_first else [first, second]


def choose(row_devices: list, index: int, previous: list, drain_first: tuple = ()) -> list:
    """The strip nets of one device, turned to share with its left neighbour or else with its right one."""
    options = orientations(row_devices[index], row_devices[index].name in drain_first)
    if previous is not None:
        for option in options:
            if option[0] == previous[-1]:
                return option
    if index + 1 < len(row_devices):
        following = {o[0] for o in orientations(row_devices[index + 1])}
        for option in options:
            if option[-1] in following:
                return option
    return options[0]


def place_row(drawing: Drawing, row_devices: list, x: float, y: float, align: str = "bottom",
              drain_first: tuple = ()) -> Row:
    """Places devices left to right from x, with their Activ bottoms (or tops) at y. A device named in
    drain_first starts with its drain strip wherever sharing leaves the choice open."""
    if not row_devices:
        raise RowError("a row needs at least one device")
    if align not in ("bottom", "top"):
        raise RowError(f"align must be bottom or top, not {align}")
    models = {d.model for d in row_devices}
    if len(models) != 1:
        raise RowError(f"a row holds one kind of device, not {' and '.join(sorted(models))}")
    row = Row()
    previous_nets = None
    spacing = rule("Act.b")
    for index, device in enumerate(row_devices):
        nets = choose(row_devices, index, previous_nets, drain_first)
        probe = devices.place(drawing.layout, None, device, 0, 0)
        height = probe.activ.height()
        bottom = y if align == "bottom" else y - height
        if previous_nets is None:
            left = x
            shared = False
        else:
            last = row.placed[-1]
            shared = (nets[0] == previous_nets[-1]
                      and end_profile(last, drawing.layout, "right") == end_profile(probe, drawing.layout, "left")
                      and abs(last.activ.bottom - bottom) < 1e-6)
            if shared:
                left = last.contacts[-1].left - (probe.contacts[0].left - probe.activ.left)
            else:
                left = last.activ.right + spacing
        placed = devices.place(drawing.layout, drawing.top, device, left, bottom)
        strips = [Strip(net, box) for net, box in zip(nets, placed.contacts)]
        if shared:
            strips = strips[1:]
        elif row.strips and row.strips[-1].net == nets[0]:
            bridge(drawing, row.strips[-1].box, strips[0].box)
        row.placed.append(placed)
        row.strips.extend(strips)
        previous_nets = nets
    return row


def bridge(drawing: Drawing, left: db.DBox, right: db.DBox) -> None:
    """Joins two strips of one net across a diffusion break, over their common height."""
    bottom, top = max(left.bottom, right.bottom), min(left.top, right.top)
    drawing.metal(1, left.left, bottom, right.right, top)



def well(drawing: Drawing, boxes: list, thick: bool) -> None:
    """The NWell of one domain, drawn once over all its boxes, with ThickGateOx over it for thick oxide."""
    for box in boxes:
        drawing.box("NWelldrawing", box.left, box.bottom, box.right, box.top)
        if thick:
            drawing.box("ThickGateOxdrawing", box.left, box.bottom, box.right, box.top)

def reach(drawing: Drawing, placed: devices.Placed, layer: str) -> db.DBox:
    """How far a PCell draws a layer past its Activ on each side, as (left, bottom, right, top) margins."""
    cell = drawing.layout.cell(placed.cell_index)
    shape = devices.region(drawing.layout, cell, devices.layer_map()[layer]).bbox().to_dtype(drawing.layout.dbu)
    activ = devices.region(drawing.layout, cell, devices.layer_map()["Activdrawing"]).bbox().to_dtype(
        drawing.layout.dbu)
    return db.DBox(activ.left - shape.left, activ.bottom - shape.bottom, shape.right - activ.right,
                   shape.top - activ.top)


def substrate_tie(drawing: Drawing, centre: float) -> db.DBox:
    """The kit's ptap1 at its default size, centred on x with its Activ at the VSS-edge limit, its pSD
    carried down to the pSD inset and its Metal1 carried down onto the VSS rail. Returns the Activ."""
    devices.kit_library()
    cell = drawing.layout.create_cell("ptap1", "SG13_dev", {})
    if cell is None:
        raise RowError("the PCell ptap1 gave no layout")
    layers = devices.layer_map()
    shape = {name: devices.region(drawing.layout, cell, layers[name]).bbox().to_dtype(drawing.layout.dbu)
             for name in ("Activdrawing", "pSDdrawing", "Metal1drawing")}
    bottom = round(math.ceil(vss_limits().activ / devices.GRID - 1e-6) * devices.GRID, 3)
    shift = db.DVector(centre - shape["Activdrawing"].center().x, bottom - shape["Activdrawing"].bottom)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))

    # The pSD bottom stays at the inset, so that it merges with the pSD of a kit row below
    implant = shape["pSDdrawing"].moved(shift)
    drawing.box("pSDdrawing", implant.left, PSD_INSET, implant.right, implant.top)

    metal = shape["Metal1drawing"].moved(shift)
    drawing.metal(1, metal.left, 0, metal.right, metal.top)
    return shape["Activdrawing"].moved(shift)
