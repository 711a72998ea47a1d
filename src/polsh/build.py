"""Builds each cell's layout and LEF from its schematic."""

import shutil
from pathlib import Path

from . import lef, ports, schematic, template
from .layouts import isolation, lsup, tap

FAMILIES = {
    "TAP": tap,
    "LSUP_X1": lsup,
    "ISOLO_X1": isolation,
}

def build(cell: str, root: Path = Path(".")) -> Path:
    if cell not in FAMILIES:
        raise SystemExit(f"no layout module for {cell}")
    circuit = schematic.read(root / "cells" / f"{cell}.spice", cell)
    declared = ports.checked(circuit)
    drawing = FAMILIES[cell].draw(circuit)
    drawing.finish()
    gds = drawing.write(root / "build" / "gds" / f"{cell}.gds")
    text = lef.cell_abstract(gds, cell, declared, ports.declaration(cell).macro_class)
    lef.write(root / "build" / "lef" / f"{cell}.lef", text)
    return gds


def build_all(cells, root: Path = Path(".")) -> None:
    for cell in cells:
        print(f"{cell}: {build(cell, root)}")
    lef.write(root / "build" / "lef" / f"{template.SITE_NAME}.lef", lef.site_abstract())


def commit_views(root: Path = Path(".")) -> None:
    """Copies the freshly built LEF, Liberty and Verilog files, the block's netlist and the
    pin-access and block reports over the committed ones."""
    for folder, pattern in (("lef", "*.lef"), ("lib", "*.lib"), ("verilog", "*.v")):
        (root / folder).mkdir(exist_ok=True)
        for path in sorted((root / "build" / folder).glob(pattern)):
            shutil.copy(path, root / folder / path.name)
            print(f"{folder}/{path.name}")
    for report in (root / "build" / "pin_access" / "pin_access.rst", root / "build" / "block" / "block_floorplan.rst",
                   root / "build" / "compare" / "comparison.rst"):
        if report.is_file():
            shutil.copy(report, root / "doc" / report.name)
            print(f"doc/{report.name}")
    netlist = root / "build" / "block" / "polsh_block.v"
    if netlist.is_file():
        (root / "block").mkdir(exist_ok=True)
        shutil.copy(netlist, root / "block" / netlist.name)
        print(f"block/{netlist.name}")
