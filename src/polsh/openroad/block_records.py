# Runs inside `openroad -python`: writes the rows, instances, Metal3 tracks and supply wires of a block.
import json
import sys

from openroad import Design, Tech


def box(shape):
    return [shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()]


database, output = sys.argv[1:3]
tech = Tech()
design = Design(tech)
design.readDb(database)
block = design.getBlock()
if block is None:
    sys.exit(f"{database} holds no block")

metal3 = block.getTech().findLayer("Metal3")
grid = block.findTrackGrid(metal3)
if grid is None:
    sys.exit(f"{database} has no Metal3 tracks")

records = {
    "dbu": block.getDbUnitsPerMicron(),
    "rows": [{"name": row.getName(), "orientation": row.getOrient(), "box": box(row.getBBox())}
             for row in block.getRows()],
    "metal3": {"tracks": list(grid.getGridY()), "width": metal3.getWidth(), "spacing": metal3.getSpacing()},
    "instances": [{"name": instance.getName(), "master": instance.getMaster().getName(),
                   "status": instance.getPlacementStatus(), "box": box(instance.getBBox())}
                  for instance in block.getInsts()],
    "straps": [{"net": net.getName(), "layer": shape.getTechLayer().getName(), "box": box(shape)}
               for net in block.getNets() if net.isSpecial()
               for wire in net.getSWires() for shape in wire.getWires() if not shape.isVia()],
}

with open(output, "w") as handle:
    json.dump(records, handle, indent=1, sort_keys=True)
