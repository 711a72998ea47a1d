"""ISOLO_X1, the isolation cell that holds X low while ISO is high.

The four PMOS share diffusion in one row under the VDD rail, with the well tie
between the row and the rail. The NMOS form one row below, XOUT_N and then the
stack with the ISO inverter, so that the X strips and the gates of A, ISO_N and
ISO line up with the PMOS ones. NAND and ISO_N are wired in the gap between the
rows, and the pins of A, ISO and X lie under the NMOS row with no Metal2 in the
cell.
"""

import math

import klayout.db as db

from ..drawing import CONT, Drawing, centre, poly_pad_half
from ..row import place_row, reach, well
from ..rules import rule
from ..template import HEIGHT, METAL1_INSET, NWELL_INSET, RAIL_WIDTH, TIE_WIDTH, Frame

SITES = 10

# Our own wire width (um). A wire holds a Via1 with its endcaps, or a contact with M1.c1 (0.05) above and below.
WIRE = 0.26

PMOS_ORDER = ("XOUT_P", "XPULL_A", "XPULL_ISO", "XISO_P")
NMOS_ORDER = ("XOUT_N", "XSTACK_A", "XSTACK_ISO", "XISO_N")


def draw(schematic) -> Drawing:
    device = schematic.device
    drawing = Drawing(Frame.of_sites("ISOLO_X1", SITES))
    drawing.outline()
    drawing.rails()
    width = drawing.frame.width

    # Rule values that set the floorplan
    well_enclosure = rule("NW.c")
    well_to_nmos = rule("NW.d")
    tie_enclosure = rule("NW.e")
    psd_to_tie = rule("pSD.d1")
    poly_space = rule("Gat.b")
    contact_to_activ = rule("Cnt.e")
    metal_space = rule("M1.b")
    wide_metal_space = rule("M1.e")
    grid = rule("grid")
    rail_edge = RAIL_WIDTH / 2
    pmos_devices = [device(name) for name in PMOS_ORDER]
    nmos_devices = [device(name) for name in NMOS_ORDER]

    # PMOS row centred across the cell under the tie, with its well inside the NWell inset
    scratch = drawing.probe()
    probe = place_row(scratch, pmos_devices, 0, 0)
    psd_above = reach(scratch, probe.placed[0], "pSDdrawing").top
    pmos_left = snap((width - (probe.right - probe.left)) / 2, grid)
    if pmos_left - well_enclosure < NWELL_INSET - 1e-6:
        raise ValueError("ISOLO_X1: the PMOS row does not fit inside the NWell inset")
    well_top = HEIGHT - NWELL_INSET
    tie_top = well_top - tie_enclosure
    tie_bottom = tie_top - TIE_WIDTH
    pmos_top = tie_bottom - psd_to_tie - psd_above
    pmos = place_row(drawing, pmos_devices, pmos_left, pmos_top, "top")
    drawing.well_tie(pmos.left, tie_bottom, pmos.right, tie_top)
    well(drawing, [db.DBox(pmos.left - well_enclosure, pmos.bottom - well_enclosure,
                           pmos.right + well_enclosure, well_top)], thick=False)

    # Pin bars under the NMOS row: X kept M1.e from the VSS rail, A and ISO above it
    output_y = rail_edge + wide_metal_space + WIRE / 2
    input_y = output_y + WIRE + metal_space
    nmos_bottom = input_y + WIRE / 2 + metal_space

    # NMOS row with the gates of A, ISO_N and ISO under the PMOS ones
    probe = place_row(drawing.probe(), nmos_devices, 0, 0)
    nmos_left = pmos.device("XPULL_A").gates[0].left - probe.device("XSTACK_A").gates[0].left
    nmos = place_row(drawing, nmos_devices, nmos_left, nmos_bottom)
    output_strip = nmos.net("X")[0]
    if abs(output_strip.x - pmos.net("X")[0].x) > 1e-6:
        raise ValueError("ISOLO_X1: the X strips of the two rows do not line up")
    if pmos.bottom - well_enclosure < nmos.top + well_to_nmos - 1e-6:
        raise ValueError("ISOLO_X1: the NWell comes within NW.d of the NMOS row")

    # Supplies
    for strip in nmos.net("VSS"):
        drawing.metal(1, strip.box.left, 0, strip.box.right, strip.box.top)
    for strip in pmos.net("VDD"):
        drawing.metal(1, strip.box.left, strip.box.bottom, strip.box.right, HEIGHT)

    # Straight columns through the gap for the gates that line up
    gate_top = nmos.gates("XSTACK_A")[0].top
    gate_bottom = pmos.gates("XPULL_A")[0].bottom
    for nmos_name, pmos_name in (("XSTACK_A", "XPULL_A"), ("XSTACK_ISO", "XPULL_ISO"), ("XISO_N", "XISO_P")):
        column = nmos.gates(nmos_name)[0]
        if abs(column.left - pmos.gates(pmos_name)[0].left) > 1e-6:
            raise ValueError(f"ISOLO_X1: the gates of {nmos_name} and {pmos_name} do not line up")
        drawing.box("GatPolydrawing", column.left, gate_top, column.right, gate_bottom)

    # X and ISO_N rise straight from strip to strip
    for net in ("X", "ISO_N"):
        strip = nmos.net(net)[0].box
        drawing.metal(1, strip.left, strip.top, strip.right, pmos.net(net)[0].box.bottom)

    # ISO_N: a contact on its gate column, just clear of the NMOS strips, joined to the riser
    iso_n_y = nmos.top + max(metal_space + WIRE / 2, contact_to_activ + CONT / 2)
    iso_n_x = centre(nmos.gates("XSTACK_ISO")[0])
    pad_on_poly(drawing, iso_n_x, iso_n_y)
    riser = nmos.net("ISO_N")[0].box
    drawing.metal(1, iso_n_x - CONT / 2, iso_n_y - WIRE / 2, riser.right, iso_n_y + WIRE / 2)

    # NAND: both strips meet on a bar above the ISO_N one, and the two NAND gates are joined in poly and
    # contacted on the bar. The contact sits M1.b right of the X riser, and its poly must keep Gat.b from A.
    nand_y = iso_n_y + WIRE + metal_space
    if nand_y + WIRE / 2 + metal_space > pmos.bottom + 1e-6:
        raise ValueError("ISOLO_X1: no room for the NAND bar under the PMOS row")
    nand_x = snap_up(output_strip.box.right + metal_space + CONT / 2, grid)
    a_column = nmos.gates("XSTACK_A")[0]
    if nand_x + poly_pad_half() + poly_space > a_column.left + 1e-6:
        raise ValueError("ISOLO_X1: the NAND contact comes within Gat.b of the A gates")
    nand_n, nand_p = nmos.net("NAND")[0].box, pmos.net("NAND")[0].box
    drawing.metal(1, nand_x - CONT / 2, nand_y - WIRE / 2, nand_p.right, nand_y + WIRE / 2)
    drawing.metal(1, nand_n.left, nand_n.top, nand_n.right, nand_y)
    drawing.metal(1, nand_p.left, nand_y, nand_p.right, nand_p.bottom)
    lower, upper = nmos.gates("XOUT_N")[0], pmos.gates("XOUT_P")[0]
    pad = pad_on_poly(drawing, nand_x, nand_y)
    drawing.box("GatPolydrawing", lower.left, lower.top, lower.right, pad.top)
    drawing.box("GatPolydrawing", lower.left, pad.bottom, pad.right, pad.top)
    drawing.box("GatPolydrawing", upper.left, pad.bottom, upper.right, upper.bottom)

    # X: the strip drops to its pin, which spans the gap between the VSS strips
    grounds = [strip.box for strip in nmos.net("VSS")]
    output_pin = drawing.metal(1, grounds[0].right + metal_space, output_y - WIRE / 2,
                               grounds[1].left - metal_space, output_y + WIRE / 2)
    drawing.metal(1, output_strip.box.left, output_pin.bottom, output_strip.box.right, output_strip.box.bottom)

    # A: a contact on its gate column, in a pin between the X drop and the VSS strip
    a_x = centre(a_column)
    pad = pad_on_poly(drawing, a_x, input_y)
    drawing.box("GatPolydrawing", a_column.left, pad.top, a_column.right, a_column.bottom)
    a_pin = drawing.metal(1, output_strip.box.right + metal_space, input_y - WIRE / 2,
                          grounds[1].left - metal_space, input_y + WIRE / 2)

    # ISO: a contact right of the VSS strip, in a pin that runs to the right edge
    iso_column = nmos.gates("XISO_N")[0]
    iso_x = snap_up(grounds[1].right + metal_space + CONT / 2, grid)
    if iso_x - poly_pad_half() > iso_column.left + 1e-6:
        raise ValueError("ISOLO_X1: the poly pad of the ISO contact does not reach over its gate column")
    pad = pad_on_poly(drawing, iso_x, input_y)
    drawing.box("GatPolydrawing", iso_column.left, pad.top, iso_column.right, iso_column.bottom)
    iso_pin = drawing.metal(1, iso_x - CONT / 2, input_y - WIRE / 2, width - METAL1_INSET, input_y + WIRE / 2)

    drawing.port("A", 1, a_pin)
    drawing.port("ISO", 1, iso_pin)
    drawing.port("X", 1, output_pin)
    return drawing


def snap(value: float, grid: float) -> float:
    return round(round(value / grid) * grid, 3)


def snap_up(value: float, grid: float) -> float:
    return round(math.ceil(value / grid - 1e-6) * grid, 3)


def pad_on_poly(drawing: Drawing, x: float, y: float) -> db.DBox:
    """A contact on a poly pad. Returns the poly pad, and the caller draws the Metal1 over the contact."""
    half = poly_pad_half()
    drawing.contact(x, y)
    return drawing.box("GatPolydrawing", x - half, y - half, x + half, y + half)
