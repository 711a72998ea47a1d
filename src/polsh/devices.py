"""The kit's SG13_dev PCells, placed through klayout.db.

The PCells draw broken devices for some sizes and KLayout goes on without a
word, so every size passes check_size before a PCell is asked for it.
"""

import importlib.util
import os
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import yaml

from .schematic import Device

GRID = 0.005
FINGER_GRID = 0.01
SMALL_FINGER = 0.30

PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}

# Least width per finger and least length that each PCell accepts
MINIMUM = {
    "sg13_lv_nmos": (0.15, 0.13),
    "sg13_lv_pmos": (0.15, 0.13),
    "sg13_hv_nmos": (0.30, 0.45),
    "sg13_hv_pmos": (0.30, 0.40),
}

class SizeError(ValueError):
    pass


def on_grid(value: float, grid: float) -> bool:
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def check_size(name: str, model: str, width: float, length: float, fingers: int = 1) -> None:
    """Refuses a MOSFET size that the kit's PCell would draw broken."""
    if model not in PCELLS:
        raise SizeError(f"{name}: no PCell for model {model}")
    if fingers < 1:
        raise SizeError(f"{name}: ng must be at least 1")
    finger = width / fingers
    least_width, least_length = MINIMUM[model]
    if finger < least_width - 1e-9:
        raise SizeError(f"{name}: finger width {finger:.4f} um is under the PCell's {least_width} um")
    if length < least_length - 1e-9:
        raise SizeError(f"{name}: length {length:.4f} um is under the PCell's {least_length} um")
    if finger < SMALL_FINGER - 1e-9 and not on_grid(finger, FINGER_GRID):
        raise SizeError(
            f"{name}: finger width {finger:.4f} um is under {SMALL_FINGER} um and no multiple "
            f"of 10 nm, which the PCell draws without contacts")
    if not on_grid(finger, GRID) or not on_grid(length, GRID):
        raise SizeError(f"{name}: w/ng {finger:.4f} um or l {length:.4f} um is off the 5 nm grid")


@lru_cache(maxsize=None)
def layer_map() -> dict:
    """Layer name to (layer, datatype), from ihp-gdsfactory's map."""
    # find_spec locates the package without importing it, which takes seconds
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        raise RuntimeError("ihp-gdsfactory is not installed")
    path = Path(spec.submodule_search_locations[0]) / "layers.yaml"
    views = yaml.safe_load(path.read_text())["LayerViews"]
    return {name: tuple(view["layer"]) for name, view in views.items() if "layer" in view}


def kit_library() -> db.Library:
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise RuntimeError("PDK_ROOT is not set")
        folder = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        if not (folder / "sg13g2_pycell_lib").is_dir():
            raise RuntimeError(f"no sg13g2_pycell_lib under {folder}")
        sys.path.insert(0, str(folder))
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not register")
    return library


def micron(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


@dataclass
class Placed:
    """A MOSFET placed in a cell, with the geometry the router needs (um)."""

    device: Device
    activ: db.DBox
    gates: list
    contacts: list
    cell_index: int = -1

    @property
    def left(self) -> float:
        return self.activ.left


def variant(layout: db.Layout, device: Device) -> db.Cell:
    check_size(device.name, device.model, device.width, device.length, device.fingers)
    kit_library()
    params = {"w": micron(device.width), "l": micron(device.length), "ng": str(device.fingers)}
    cell = layout.create_cell(PCELLS[device.model], "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"{device.name}: the PCell {PCELLS[device.model]} gave no layout")
    return cell


def place(layout: db.Layout, top, device: Device, x: float, y: float) -> Placed:
    """Places a device with the lower left corner of its Activ at (x, y), or only measures it without a top cell."""
    cell = variant(layout, device)
    if top is not None:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    shift = db.DTrans(db.DVector(x, y))
    layers = layer_map()
    activ = region(layout, cell, layers["Activdrawing"]).bbox().to_dtype(layout.dbu)
    gates = sorted((box.to_dtype(layout.dbu).transformed(shift)
                    for box in boxes(layout, cell, layers["GatPolydrawing"])), key=lambda b: b.left)
    metal = sorted((box.to_dtype(layout.dbu).transformed(shift)
                    for box in boxes(layout, cell, layers["Metal1drawing"])), key=lambda b: b.left)
    if len(gates) != device.fingers or len(metal) != device.fingers + 1:
        raise RuntimeError(f"{device.name}: the PCell drew {len(gates)} gates and {len(metal)} contact strips")
    return Placed(device, activ.transformed(shift), gates, metal, cell.cell_index())


def region(layout: db.Layout, cell: db.Cell, pair) -> db.Region:
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes(layout: db.Layout, cell: db.Cell, pair) -> list:
    return [polygon.bbox() for polygon in region(layout, cell, pair).each()]

