"""LSUP_X1, the cross-coupled 1.2 V to 3.3 V level shifter.

The thin-oxide input inverter sits at the left in its own VDD well. The
thick-oxide part stands in three columns, each an NMOS under a PMOS: the
pull-down and load of LATCH, those of LATCH_N, and the output inverter. All
sources are the left contact strips and all drains the right ones, so each
column's drains join through the gap between the rows, where the gate pads
and the few horizontal wires also run.
"""

import klayout.db as db

from ..drawing import Drawing
from ..template import Frame, NWELL_INSET, SITE_WIDTH, THICK_OXIDE_INSET, strip_y

# Well and oxide rules of the kit's deck that set the floorplan (um)
THIN_WELL_ENCLOSURE = 0.31      # NW.c, NW.d
THICK_WELL_ENCLOSURE = 0.62     # NW.c1, NW.d1, NW.e1
TIE_WELL_ENCLOSURE = 0.24       # NW.e
WELL_SPACE = 1.80               # NW.b1
PSD_TO_TIE = 0.21               # PCell pSD 0.18 past Activ, then pSD.d1
THICK_OXIDE_BELOW_ACTIV = 0.52  # nmosHV PCell: 0.18 poly endcap and TGO.c

# Our own floorplan
THIN_NMOS_BOTTOM = 0.40
TIE_WIDTH = 0.30
COLUMN_GAP = 0.50
PAD_CLEARANCE = 0.35
PMOS_TOP = 5.20
VDDH_BUS = (5.40, 5.80)
PAD = 0.32


def draw(schematic) -> Drawing:
    device = schematic.device
    for each in schematic.devices:
        if each.fingers != 1:
            raise ValueError(f"LSUP_X1: {each.name} has ng={each.fingers}; this floorplan draws one finger each")
    inverter_n, inverter_p = device("XINV_N"), device("XINV_P")
    columns = [(device("XPULL"), device("XLOAD")),
               (device("XPULL_N"), device("XLOAD_N")),
               (device("XOUT_N"), device("XOUT_P"))]

    # Horizontal floorplan
    thin_tie_left = NWELL_INSET + TIE_WELL_ENCLOSURE
    thin_left = thin_tie_left + TIE_WIDTH + PSD_TO_TIE
    probe = Drawing(Frame.of_sites("LSUP_X1", 1))
    thin_width = max(activ_width(probe, inverter_n), activ_width(probe, inverter_p))
    thin_well_right = thin_left + thin_width + THIN_WELL_ENCLOSURE
    column_left = [thin_well_right + WELL_SPACE + THICK_WELL_ENCLOSURE]
    widths = [max(activ_width(probe, n), activ_width(probe, p)) for n, p in columns]
    for width in widths[:-1]:
        column_left.append(column_left[-1] + width + COLUMN_GAP)
    pmos_right = column_left[2] + activ_width(probe, columns[2][1])
    tie_left = pmos_right + PSD_TO_TIE
    thick_well_right = tie_left + TIE_WIDTH + THICK_WELL_ENCLOSURE
    right_edge = thick_well_right + NWELL_INSET
    sites = int(right_edge / SITE_WIDTH - 1e-9) + 1

    drawing = Drawing(Frame.of_sites("LSUP_X1", sites))
    drawing.outline()
    drawing.rails()
    width = drawing.frame.width
    height = drawing.frame.height

    # Devices
    thick_bottom = THICK_OXIDE_INSET + THICK_OXIDE_BELOW_ACTIV
    inv_n = drawing.place(inverter_n, thin_left, THIN_NMOS_BOTTOM)
    inv_p = drawing.place(inverter_p, thin_left, PMOS_TOP - finger_width(inverter_p))
    placed = []
    for left, (nmos, pmos) in zip(column_left, columns):
        lower = drawing.place(nmos, left, thick_bottom)
        upper = drawing.place(pmos, left, PMOS_TOP - finger_width(pmos))
        placed.append((lower, upper))

    nmos_top = max([inv_n.activ.top] + [n.activ.top for n, _ in placed])
    pmos_bottom = min([inv_p.activ.bottom] + [p.activ.bottom for _, p in placed])
    lower_pads = nmos_top + PAD_CLEARANCE
    upper_pads = pmos_bottom - PAD_CLEARANCE
    if upper_pads - lower_pads < PAD + 0.18:
        raise ValueError(f"LSUP_X1: {pmos_bottom - nmos_top:.3f} um between the rows leaves no room for gate pads")

    # Wells, implant and thick oxide
    thin_well = (NWELL_INSET, inv_p.activ.bottom - THIN_WELL_ENCLOSURE,
                 thin_well_right, inv_p.activ.top + THIN_WELL_ENCLOSURE)
    drawing.box("NWelldrawing", *thin_well)
    thick_pmos = [p for _, p in placed]
    well_bottom = min(p.activ.bottom for p in thick_pmos) - THICK_WELL_ENCLOSURE
    if well_bottom < max(n.activ.top for n, _ in placed) + THICK_WELL_ENCLOSURE - 1e-6:
        raise ValueError("LSUP_X1: the thick-oxide PMOS and NMOS are too wide for the cell height")
    thick_well = (column_left[0] - THICK_WELL_ENCLOSURE, well_bottom,
                  thick_well_right, PMOS_TOP + THICK_WELL_ENCLOSURE)
    drawing.box("NWelldrawing", *thick_well)
    drawing.box("pSDdrawing", column_left[0] - 0.18, min(p.activ.bottom for p in thick_pmos) - 0.40,
                pmos_right + 0.18, PMOS_TOP + 0.40)
    drawing.box("ThickGateOxdrawing", column_left[0] - THICK_WELL_ENCLOSURE,
                thick_bottom - THICK_OXIDE_BELOW_ACTIV, thick_well_right, PMOS_TOP + THICK_WELL_ENCLOSURE)

    # Well ties
    thin_tie = drawing.well_tie(thin_tie_left, inv_p.activ.bottom, thin_tie_left + TIE_WIDTH, inv_p.activ.top)
    drawing.metal(1, thin_tie.left, thin_tie.bottom, thin_tie.right, height)
    thick_tie = drawing.well_tie(tie_left, min(p.activ.bottom for p in thick_pmos), tie_left + TIE_WIDTH, PMOS_TOP)

    # Supplies: sources to the rails, thick PMOS sources to the VDDH bus and strip
    for nmos in [inv_n] + [n for n, _ in placed]:
        for strip in nmos.contacts[0::2]:
            drawing.metal(1, strip.left, 0, strip.right, strip.top)
    for strip in inv_p.contacts[0::2]:
        drawing.metal(1, strip.left, strip.bottom, strip.right, height)
    bus = drawing.metal(1, column_left[0], VDDH_BUS[0], thick_tie.right, VDDH_BUS[1])
    for pmos in thick_pmos:
        for strip in pmos.contacts[0::2]:
            drawing.metal(1, strip.left, strip.bottom, strip.right, bus.top)
    drawing.metal(1, thick_tie.left, thick_tie.bottom, thick_tie.right, bus.top)
    drawing.strip("VDDH")
    feed_x = (thick_tie.left + thick_tie.right) / 2
    drawing.via1(feed_x, (bus.bottom + bus.top) / 2, horizontal=False)
    drawing.via2(feed_x, strip_y("VDDH"), horizontal=False)
    drawing.metal(2, feed_x - 0.105, strip_y("VDDH"), feed_x + 0.105, (bus.bottom + bus.top) / 2)

    # Drains of each column joined through the gap
    drains = []
    for lower, upper in [(inv_n, inv_p)] + placed:
        low, high = lower.contacts[1], upper.contacts[1]
        drains.append(drawing.metal(1, low.left, low.bottom, low.right, high.top))
    a_n, latch, latch_n, x = drains

    # Gate pads
    input_pad = gate_pad(drawing, inv_n.gates + inv_p.gates, lower_pads, inv_n.contacts[0])
    pull_latch = gate_pad(drawing, placed[0][0].gates, lower_pads)
    pull_latch_n = gate_pad(drawing, placed[1][0].gates, lower_pads)
    load_latch = gate_pad(drawing, placed[0][1].gates, upper_pads)
    load_latch_n = gate_pad(drawing, placed[1][1].gates, upper_pads)
    output = gate_pad(drawing, placed[2][0].gates + placed[2][1].gates, upper_pads)

    # A: input inverter to the LATCH_N pull-down, over Metal2
    drawing.via1(pad_x(input_pad), lower_pads, horizontal=True)
    drawing.via1(pad_x(pull_latch_n), lower_pads, horizontal=True)
    drawing.metal(2, pad_x(input_pad) - 0.145, lower_pads - 0.105, pad_x(pull_latch_n) + 0.145, lower_pads + 0.105)

    # A_N: inverter drain to the LATCH pull-down
    drawing.metal(1, a_n.left, lower_pads - 0.1, pad_x(pull_latch) + 0.1, lower_pads + 0.1)

    # LATCH: its drains to the LATCH_N load's gate
    drawing.metal(1, latch.left, upper_pads - 0.1, pad_x(load_latch_n) + 0.1, upper_pads + 0.1)

    # LATCH_N: its drains to the output inverter, and over Metal2 to the LATCH load's gate
    drawing.metal(1, latch_n.left, upper_pads - 0.1, pad_x(output) + 0.1, upper_pads + 0.1)
    jumper_x = (latch_n.left + latch_n.right) / 2
    drawing.via1(pad_x(load_latch), upper_pads, horizontal=True)
    drawing.via1(jumper_x, upper_pads, horizontal=True)
    drawing.metal(2, pad_x(load_latch) - 0.145, upper_pads - 0.105, jumper_x + 0.145, upper_pads + 0.105)

    # Ports
    drawing.port("A", 1, input_pad)
    drawing.port("A", 2, db.DBox(pad_x(input_pad) - 0.145, lower_pads - 0.105,
                                  pad_x(pull_latch_n) + 0.145, lower_pads + 0.105))
    drawing.port("X", 1, x)
    return drawing


def finger_width(device) -> float:
    return device.width / device.fingers


def activ_width(probe: Drawing, device) -> float:
    return probe.place(device, 0, 0).activ.width()


def pad_x(pad: db.DBox) -> float:
    return (pad.left + pad.right) / 2


def gate_pad(drawing: Drawing, gates: list, y: float, over=None) -> db.DBox:
    """Joins a device's gates with a poly bar at height y and contacts it there."""
    half = 0.15
    left = min(g.left for g in gates)
    right = max(g.right for g in gates)
    for gate in gates:
        drawing.box("GatPolydrawing", gate.left, min(gate.bottom, y - half), gate.right, max(gate.top, y + half))
    if over is None:
        centre = (gates[0].left + gates[0].right) / 2
    else:
        centre = (over.left + over.right) / 2
    drawing.box("GatPolydrawing", min(left, centre - half), y - half, max(right, centre + half), y + half)
    drawing.contact(centre, y)
    return drawing.metal(1, centre - 0.15, y - PAD / 2, centre + 0.15, y + PAD / 2)
