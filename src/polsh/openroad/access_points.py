# Runs inside `openroad -python`: places each cell once, runs pin_access and writes what it found.
import os
import sys

import odb
from openroad import Design, Tech

ORIENTATIONS = {"N": ("R0", "R0"), "FN": ("MY", "R0"), "FS": ("MX", "MX"), "S": ("R180", "MX")}


def record(*fields):
    print(*fields, file=records)


def layers(box):
    """Each layer's rectangle of a LEF shape, a VIA statement giving one for each of its layers."""
    if not box.isVia():
        return [(box.getTechLayer(), box.xMin(), box.yMin(), box.xMax(), box.yMax(), box.getDesignRuleWidth())]
    x, y = box.getViaXY()
    return [(part.getTechLayer(), x + part.xMin(), y + part.yMin(), x + part.xMax(), y + part.yMax(), -1)
            for part in box.getTechVia().getBoxes()]


def placed(shape, transform):
    """Layer, rectangle once placed, and the spacing it asks of a least-width wire running beside it."""
    layer, left, bottom, right, top, rule_width = shape
    corners = [odb.Point(left, bottom), odb.Point(right, top)]
    for corner in corners:
        transform.apply(corner)
    xs = sorted(corner.x() for corner in corners)
    ys = sorted(corner.y() for corner in corners)
    spacing = 0
    if layer.getType() == "ROUTING" and layer.hasV55SpacingRules():
        width = rule_width if rule_width >= 0 else min(right - left, top - bottom)
        spacing = max(layer.getSpacing(), layer.findV55Spacing(max(width, layer.getWidth()), top - bottom))
    return layer.getName(), xs[0], ys[0], xs[1], ys[1], spacing


lefs = os.environ["POLSH_LEF"].split(os.pathsep)
cells = os.environ["POLSH_CELLS"].split()
orientation, row_orientation = ORIENTATIONS[os.environ["POLSH_ORIENTATION"]]
shift = int(os.environ["POLSH_SHIFT"])
records = open(os.environ["POLSH_RECORDS"], "w")

tech = Tech()
for path in lefs:
    tech.readLef(path)
database = tech.getDB()

# Cells that the router can read
masters = []
for cell in cells:
    found = [lib.findMaster(cell) for lib in database.getLibs() if lib.findMaster(cell) is not None]
    if not found:
        sys.exit(f"no cell {cell} in {' '.join(lefs)}")
    if len(found) > 1:
        sys.exit(f"{cell} is defined in more than one LEF file")
    master = found[0]
    if master.getSite() is None:
        sys.exit(f"{cell} has no known site, so it cannot be placed in a row")
    # OpenROAD's router crashes on a VIA statement among a macro's obstructions
    if any(box.isVia() for box in master.getObstructions()):
        sys.exit(f"{cell} has a VIA statement among its obstructions; draw them as rectangles")
    masters.append(master)

# One cell to a row, each row a row apart so that no two cells interact
site = masters[0].getSite()
margin = 10 * site.getWidth()
width = 2 * margin + (shift + max(master.getWidth() for master in masters) // site.getWidth()) * site.getWidth()
chip = odb.dbChip.create(database, database.getTech())
block = odb.dbBlock.create(chip, "pin_access")
block.setDieArea(odb.Rect(0, 0, width, (2 * len(masters) + 1) * site.getHeight()))

for index, master in enumerate(masters):
    if master.getSite().getName() != site.getName():
        sys.exit(f"{master.getName()} is on site {master.getSite().getName()}, not {site.getName()}")
    y = (2 * index + 1) * site.getHeight()
    odb.dbRow.create(block, f"row{index}", site, 0, y, row_orientation, "HORIZONTAL",
                     width // site.getWidth(), site.getWidth())
    instance = odb.dbInst.create(block, master, master.getName())
    instance.setOrient(orientation)
    instance.setLocation(margin + shift * site.getWidth(), y)
    instance.setPlacementStatus("PLACED")
    for terminal in instance.getITerms():
        if terminal.getSigType() not in ("POWER", "GROUND"):
            terminal.connect(odb.dbNet.create(block, f"{master.getName()}_{terminal.getMTerm().getName()}"))

design = Design(tech)
design.evalTclString(f"source {{{os.environ['POLSH_TRACKS']}}}")
design.evalTclString("set_routing_layers -signal Metal2-Metal5")
if design.evalTclString("catch {pin_access} polsh_message") != "0":
    sys.exit(f"pin_access failed with {design.evalTclString('set polsh_message')}")

# What was found, in database units
technology = database.getTech()
metal2 = technology.findLayer("Metal2")
record("units", block.getDbUnitsPerMicron())
record("site", site.getName(), site.getWidth(), site.getHeight())
record("rule", "Metal2", metal2.getWidth(), metal2.getSpacing())
grid = block.findTrackGrid(metal2)
for index in range(grid.getNumGridPatternsX()):
    record("grid", "Metal2", *grid.getGridPatternX(index))

# The Metal2 landing of the smallest Via1, either way round
landings = [box for via in technology.getVias() if via.isDefault() and via.getBottomLayer().getName() == "Metal1"
            for box in via.getBoxes() if box.getTechLayer() == metal2]
least = min(box.getDX() * box.getDY() for box in landings)
landings = [box for box in landings if box.getDX() * box.getDY() == least]
record("landing", max(max(box.getDX(), box.getDY()) for box in landings) // 2)

for instance in block.getInsts():
    master = instance.getMaster()
    transform = instance.getTransform()
    box = instance.getBBox()
    record("instance", instance.getName(), master.getName(), os.environ["POLSH_ORIENTATION"],
           box.xMin(), box.yMin(), box.xMax(), box.yMax())
    for terminal in master.getMTerms():
        record("pin", instance.getName(), terminal.getName(), terminal.getSigType())
        for pin in terminal.getMPins():
            for box in pin.getGeometry():
                for shape in layers(box):
                    record("shape", instance.getName(), terminal.getName(), *placed(shape, transform))
    for box in master.getObstructions():
        for shape in layers(box):
            record("obstruction", instance.getName(), *placed(shape, transform))

# Access points are kept per master, so each master is placed once in a run
instances = {instance.getMaster().getName(): instance for instance in block.getInsts()}
for point in block.getAccessPoints():
    pin = point.getMPin()
    instance = instances[pin.getMaster().getName()]
    x, y = point.getPoint()
    origin = instance.getLocation()
    record("access", instance.getName(), pin.getMTerm().getName(), point.getLayer().getName(),
           origin[0] + x, origin[1] + y, int(point.hasAccess("UP")))
record("end")
records.close()
