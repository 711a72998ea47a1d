"""Drawing on the template: rails, ties, wires, vias, pins and the outline.

A cell is drawn in one klayout.db layout with the PCells as subcells, and is
flattened before it is written, so that the GDS holds one cell whose only
labels are its ports.
"""

from pathlib import Path

import klayout.db as db

from . import devices, template
from .rules import rule
from .template import Frame

# Cut sizes and the enclosures we draw, which include the rules' endcaps
CONT = 0.16
VIA = 0.19
VIA_ENCLOSURE = 0.05
VIA_SIDE_ENCLOSURE = 0.01    # V1.c and Vn.c
TIE_ENCLOSURE = 0.07

PIN_LAYERS = {"Metal1": ("Metal1pin", "Metal1text"),
              "Metal2": ("Metal2pin", "Metal2text"),
              "Metal3": ("Metal3pin", "Metal3text")}

MERGED = ("NWelldrawing", "ThickGateOxdrawing", "pSDdrawing", "Activdrawing", "GatPolydrawing",
          "Metal1drawing", "Metal2drawing", "Metal3drawing")

# The PCells mark their terminals on these layers, which would read as ports
PCELL_MARKS = ("Metal1pin", "GatPolypin", "NWellpin")


class Drawing:
    def __init__(self, frame: Frame):
        self.frame = frame
        self.layout = db.Layout()
        self.layout.dbu = template.DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(frame.name)
        self.layers = devices.layer_map()
        self.ports = []

    def probe(self) -> "Drawing":
        """An empty drawing of the same frame, for measuring rows before they are placed."""
        return Drawing(self.frame)

    def index(self, name: str) -> int:
        return self.layout.layer(*self.layers[name])

    def box(self, layer: str, left: float, bottom: float, right: float, top: float) -> db.DBox:
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.index(layer)).insert(shape)
        return shape

    def metal(self, level: int, left, bottom, right, top) -> db.DBox:
        return self.box(f"Metal{level}drawing", left, bottom, right, top)

    def place(self, device, x: float, y: float) -> devices.Placed:
        return devices.place(self.layout, self.top, device, x, y)

    # Outline and rails

    def outline(self) -> None:
        self.box("prBoundaryboundary", 0, 0, self.frame.width, self.frame.height)

    def rails(self) -> None:
        half = template.RAIL_WIDTH / 2
        width, height = self.frame.width, self.frame.height
        self.port("VSS", 1, self.metal(1, 0, -half, width, half))
        self.port("VDD", 1, self.metal(1, 0, height - half, width, height + half))

    def strip(self, net: str) -> db.DBox:
        """A full-width Metal3 strip on the net's reserved track, labelled as its pin."""
        y = template.strip_y(net)
        half = template.STRIP_WIDTH / 2
        shape = self.metal(3, 0, y - half, self.frame.width, y + half)
        self.port(net, 3, shape)
        return shape

    # Connections

    def via1(self, x: float, y: float, horizontal: bool = True) -> None:
        self.cut("Via1drawing", 1, 2, x, y, horizontal)

    def via2(self, x: float, y: float, horizontal: bool = True) -> None:
        self.cut("Via2drawing", 2, 3, x, y, horizontal)

    def jumper(self, points: list, y: float) -> db.DBox:
        """A horizontal Metal2 bar at height y with a Via1 down at each x."""
        for x in points:
            self.via1(x, y, horizontal=False)
        half = VIA / 2 + VIA_SIDE_ENCLOSURE
        return self.metal(2, min(points) - half, y - half, max(points) + half, y + half)

    def riser(self, x: float, bottom: float, top: float) -> db.DBox:
        """A vertical Metal2 wire between two Via1 or Via2 landings at x."""
        half = VIA / 2 + VIA_SIDE_ENCLOSURE
        return self.metal(2, x - half, bottom, x + half, top)

    def cut(self, layer: str, lower: int, upper: int, x: float, y: float, horizontal: bool) -> None:
        """One via centred at (x, y), with endcap enclosures along the given direction."""
        half = VIA / 2
        self.box(layer, x - half, y - half, x + half, y + half)
        long, short = half + VIA_ENCLOSURE, half + VIA_SIDE_ENCLOSURE
        for level in (lower, upper):
            if horizontal:
                self.metal(level, x - long, y - short, x + long, y + short)
            else:
                self.metal(level, x - short, y - long, x + short, y + long)

    def contacts(self, left: float, bottom: float, right: float, top: float) -> list:
        """Centres of the grid of contacts that fits inside a box."""
        pitch = CONT + 0.18
        columns = max(1, int((right - left - CONT) / pitch + 1e-9) + 1)
        rows = max(1, int((top - bottom - CONT) / pitch + 1e-9) + 1)
        x0 = (left + right) / 2 - (columns - 1) * pitch / 2
        y0 = (bottom + top) / 2 - (rows - 1) * pitch / 2
        return [(x0 + i * pitch, y0 + j * pitch) for i in range(columns) for j in range(rows)]

    def contact(self, x: float, y: float) -> None:
        half = CONT / 2
        self.box("Contdrawing", x - half, y - half, x + half, y + half)

    def well_tie(self, left: float, bottom: float, right: float, top: float) -> db.DBox:
        """An NWell tie as the kit's standard cells draw it: Activ, Cont and Metal1 only."""
        self.box("Activdrawing", left, bottom, right, top)
        inner = (left + TIE_ENCLOSURE, bottom + TIE_ENCLOSURE, right - TIE_ENCLOSURE, top - TIE_ENCLOSURE)
        for x, y in self.contacts(*inner):
            self.contact(x, y)
        return self.metal(1, left + 0.02, bottom + 0.02, right - 0.02, top - 0.02)

    # Ports

    def port(self, net: str, level: int, shape: db.DBox) -> None:
        self.ports.append((net, level, shape))

    # Output

    def finish(self) -> db.Layout:
        self.top.flatten(True)
        for index in self.layout.layer_indexes():
            shapes = self.top.shapes(index)
            for text in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(text)
        for name in PCELL_MARKS:
            index = self.layout.find_layer(*self.layers[name])
            if index is not None:
                self.top.shapes(index).clear()
        for net, level, shape in self.ports:
            pin, text = PIN_LAYERS[f"Metal{level}"]
            self.top.shapes(self.index(pin)).insert(shape)
            centre = shape.center()
            self.top.shapes(self.index(text)).insert(db.DText(net, db.DTrans(db.DVector(centre.x, centre.y))))
        # The kit's deck checks enclosures per polygon, so a well drawn as two boxes must become one
        for name in MERGED:
            index = self.layout.find_layer(*self.layers[name])
            if index is not None:
                merged = db.Region(self.top.shapes(index)).merged()
                self.top.shapes(index).clear()
                self.top.shapes(index).insert(merged)
        self.check_edges()
        return self.layout

    def check_edges(self) -> None:
        """Refuses a cell whose layers come closer to its edges than the template allows."""
        width, height = self.frame.width, self.frame.height
        every_edge = {"NWelldrawing": template.NWELL_INSET, "pSDdrawing": template.PSD_INSET,
                      "ThickGateOxdrawing": template.THICK_OXIDE_INSET}
        sides = {"Activdrawing": template.ACTIV_INSET, "GatPolydrawing": template.GATPOLY_INSET}
        problems = []
        for name, inset in every_edge.items():
            box = self.extent(name)
            if box and (box.left < inset - 1e-6 or box.bottom < inset - 1e-6
                        or box.right > width - inset + 1e-6 or box.top > height - inset + 1e-6):
                problems.append(f"{name} at {box} is within {inset} um of an edge")
        for name, inset in sides.items():
            box = self.extent(name)
            if box and (box.left < inset - 1e-6 or box.right > width - inset + 1e-6):
                problems.append(f"{name} at {box} is within {inset} um of a side")
        rails = db.Region()
        for net, level, shape in self.ports:
            if level == 1 and net in ("VDD", "VSS"):
                rails.insert(shape.to_itype(template.DBU))
        index = self.layout.find_layer(*self.layers["Metal1drawing"])
        if index is not None:
            for polygon in (db.Region(self.top.shapes(index)).merged() - rails).each():
                box = polygon.bbox().to_dtype(template.DBU)
                if box.left < template.METAL1_INSET - 1e-6 or box.right > width - template.METAL1_INSET + 1e-6:
                    problems.append(f"Metal1 at {box} is within {template.METAL1_INSET} um of a side")
        problems.extend(self.vss_edge_problems())
        if problems:
            raise template.TemplateError(f"{self.frame.name}: " + "; ".join(problems))

    def vss_edge_problems(self) -> list:
        """Breaches of the limits at the VSS edge, which a row of the kit's cells may share."""
        limits = template.vss_limits()
        problems = []
        for name, limit in (("Activdrawing", limits.activ), ("GatPolydrawing", limits.gatpoly)):
            box = self.extent(name)
            if box and box.bottom < limit - 1e-6:
                problems.append(f"{name} at {box} is within {limit} um of the VSS edge")

        # Thin-oxide NMOS gates
        gates = self.region("GatPolydrawing") & self.region("Activdrawing")
        for name in ("ThickGateOxdrawing", "pSDdrawing", "NWelldrawing"):
            gates -= self.region(name)
        if not gates.is_empty():
            box = gates.bbox().to_dtype(template.DBU)
            if box.bottom < limits.nmos_gate - 1e-6:
                problems.append(f"thin-oxide NMOS gate at {box} is within {limits.nmos_gate} um of the VSS edge")

        # A pSD bottom either merges with the kit's pSD or keeps pSD.b from it
        for polygon in self.region("pSDdrawing").merged().each():
            box = polygon.bbox().to_dtype(template.DBU)
            if limits.psd_merged + 1e-6 < box.bottom < limits.psd_apart - 1e-6:
                problems.append(f"pSDdrawing at {box} has its bottom more than {limits.psd_merged} um "
                                f"and less than {limits.psd_apart} um from the VSS edge")
        return problems

    def region(self, name: str) -> db.Region:
        index = self.layout.find_layer(*self.layers[name])
        return db.Region() if index is None else db.Region(self.top.shapes(index))

    def extent(self, name: str):
        region = self.region(name)
        return None if region.is_empty() else region.bbox().to_dtype(template.DBU)

    def write(self, path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


def centre(box: db.DBox) -> float:
    return (box.left + box.right) / 2


def poly_pad_half() -> float:
    """Half the side of a poly pad that encloses a contact by Cnt.d."""
    return CONT / 2 + rule("Cnt.d")
