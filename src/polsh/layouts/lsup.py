"""LSUP_X1, the cross-coupled 1.2 V to 3.3 V level shifter.

The thick-oxide NMOS form one row along the bottom. The two pull-downs share
their VSS strips, and the keepers and XOUT_N share theirs to the right. The
thick-oxide PMOS form one row under the VDDH bus, above the keepers, so that
LATCH_N and X rise straight from an NMOS strip to a PMOS strip. The thin-oxide
inverters sit at the top left, with the PMOS in their own VDD well and the NMOS
in the gap that NW.b1 leaves between the two wells.
"""

import math

import klayout.db as db

from ..drawing import CONT, Drawing, centre, poly_pad_half
from ..row import bridge, place_row, reach, well
from ..rules import rule
from ..template import HEIGHT, NWELL_INSET, RAIL_WIDTH, THICK_OXIDE_INSET, TIE_WIDTH, Frame, strip_y

SITES = 28

# Our own wire and poly widths (um). A wire takes a Via1 with its endcaps.
WIRE = 0.26
POLY_BAR = 0.30
THIN_POLY_BAR = 0.15
PAD = 0.32


def draw(schematic) -> Drawing:
    device = schematic.device
    drawing = Drawing(Frame.of_sites("LSUP_X1", SITES))
    drawing.outline()
    drawing.rails()
    width = drawing.frame.width

    # Rule values that set the floorplan
    well_space = rule("NW.b1")
    thin_enclosure = rule("NW.c")
    thick_enclosure = rule("NW.c1")
    thick_space = rule("NW.d1")
    tie_enclosure = rule("NW.e")
    thick_tie_enclosure = rule("NW.e1")
    oxide_past_activ = rule("TGO.a")
    oxide_to_thin = rule("TGO.b")
    psd_past_activ = rule("pSD.c")
    psd_to_tie = rule("pSD.d1")
    activ_space = rule("Act.b")
    poly_space = rule("Gat.b")
    poly_to_activ = rule("Gat.d")
    metal_space = rule("M1.b")
    wide_metal_space = rule("M1.e")
    rail_edge = RAIL_WIDTH / 2

    # Thin-oxide PMOS and their VDD tie in the VDD well
    thin_tie_left = NWELL_INSET + tie_enclosure
    thin_pmos_left = thin_tie_left + TIE_WIDTH + psd_past_activ + psd_to_tie
    thin_pmos_top = HEIGHT - NWELL_INSET - thin_enclosure
    thin_pmos = place_row(drawing, [device("XBUF_P"), device("XINV_P")], thin_pmos_left, thin_pmos_top, "top")
    thin_well = db.DBox(NWELL_INSET, thin_pmos.bottom - thin_enclosure, thin_pmos.right + thin_enclosure,
                        thin_pmos.top + thin_enclosure)
    well(drawing, [thin_well], thick=False)
    thin_tie = drawing.well_tie(thin_tie_left, thin_pmos.bottom, thin_tie_left + TIE_WIDTH, thin_pmos.top)

    # Thin-oxide NMOS between the wells, level with the middle of the thin PMOS
    probe = place_row(drawing.probe(), [device("XBUF_N"), device("XINV_N")], 0, 0)
    thin_nmos_bottom = (thin_pmos.bottom + thin_pmos.top - probe.top) / 2 - thin_enclosure
    thin_nmos = place_row(drawing, [device("XBUF_N"), device("XINV_N")], thin_well.right + thin_enclosure,
                          thin_nmos_bottom)

    # Pull-downs, placed so that their middle VSS strip lies under the thin NMOS one
    scratch = drawing.probe()
    probe = place_row(scratch, [device("XPULL_N"), device("XPULL")], 0, 0)
    oxide_below = reach(scratch, probe.placed[0], "ThickGateOxdrawing").bottom
    pull_left = thin_nmos.net("VSS")[0].x - probe.net("VSS")[1].x
    pull_bottom = THICK_OXIDE_INSET + oxide_below
    pulls = place_row(drawing, [device("XPULL_N"), device("XPULL")], pull_left, pull_bottom)
    if thin_nmos.bottom < pulls.top + oxide_below + oxide_to_thin - 1e-6:
        raise ValueError("LSUP_X1: the thin NMOS come within TGO.b of the thick oxide")

    # Thick-oxide PMOS under the VDDH bus, beyond the VDD well by NW.b1 and clear of the thin NMOS
    pmos_left = max(thin_well.right + well_space, thin_nmos.right + thin_enclosure) + thick_enclosure
    pmos_top = HEIGHT - NWELL_INSET - thick_enclosure
    pmos = place_row(drawing, [device("XLOAD"), device("XOUT_P"), device("XLOAD_N")], pmos_left, pmos_top, "top")
    thick_well = db.DBox(pmos.left - thick_enclosure, pmos.bottom - thick_enclosure,
                         pmos.right + thick_enclosure, pmos.top + thick_enclosure)
    if thick_well.bottom < pulls.top + thick_space - 1e-6:
        raise ValueError("LSUP_X1: the VDDH well comes within NW.d1 of the pull-downs")

    # Keepers and XOUT_N under the PMOS, so that X and LATCH_N line up with the PMOS strips
    probe = place_row(drawing.probe(), [device("XKEEP"), device("XOUT_N"), device("XKEEP_N")], 0, 0)
    block_left = pmos.net("LATCH_N")[0].x - probe.net("LATCH_N")[0].x
    if block_left < pulls.right + activ_space - 1e-6:
        raise ValueError("LSUP_X1: the keepers overlap the pull-downs")
    block = place_row(drawing, [device("XKEEP"), device("XOUT_N"), device("XKEEP_N")], block_left, pull_bottom)
    bridge(drawing, pulls.net("LATCH")[-1].box, block.net("LATCH")[0].box)

    # The VDDH tie sits below the last VDDH strip, between the gate comb and the LATCH gates, where the
    # well may reach down because only the short keepers lie beneath
    comb_right = pmos.gates("XOUT_P")[-1].right
    latch_gate_left = max(pmos.device("XLOAD_N").gates[0].left, block.device("XKEEP_N").gates[0].left)
    tie_left = comb_right + poly_to_activ
    if latch_gate_left - poly_to_activ - tie_left < TIE_WIDTH - 1e-6:
        raise ValueError("LSUP_X1: no room for the VDDH tie between the gate comb and the LATCH gates")
    tie_top = pmos.bottom - reach(drawing, pmos.placed[0], "pSDdrawing").bottom - psd_to_tie
    grid = rule("grid")
    tie_height = math.ceil(rule("Act.d") / TIE_WIDTH / grid - 1e-6) * grid
    tie_activ = db.DBox(tie_left, tie_top - tie_height, tie_left + TIE_WIDTH, tie_top)
    vddh_tie = drawing.well_tie(tie_activ.left, tie_activ.bottom, tie_activ.right, tie_activ.top)
    pocket = db.DBox(tie_activ.left - thick_tie_enclosure, tie_activ.bottom - thick_tie_enclosure,
                     tie_activ.right + thick_tie_enclosure, thick_well.bottom)
    if pocket.bottom < block.top + thick_space - 1e-6:
        raise ValueError("LSUP_X1: the well around the VDDH tie comes within NW.d1 of the keepers")
    well(drawing, [thick_well, pocket], thick=True)

    # One thick oxide over the NMOS, joined to the PMOS one
    oxide_left = pulls.left - oxide_past_activ
    oxide_right = block.right + oxide_past_activ
    drawing.box("ThickGateOxdrawing", oxide_left, pull_bottom - oxide_below, oxide_right, pulls.top + oxide_below)
    drawing.box("ThickGateOxdrawing", max(oxide_left, thick_well.left), pulls.top + oxide_below,
                min(oxide_right, thick_well.right), thick_well.bottom)

    # Supplies. VDDH comes down from its bus to the Metal3 strip beyond the keepers.
    for strip in thin_nmos.net("VSS"):
        drawing.metal(1, strip.box.left, pulls.top, strip.box.right, strip.box.top)
    for strip in pulls.net("VSS") + block.net("VSS"):
        drawing.metal(1, strip.box.left, 0, strip.box.right, strip.box.top)
    for strip in thin_pmos.net("VDD"):
        drawing.metal(1, strip.box.left, strip.box.bottom, strip.box.right, HEIGHT)
    drawing.metal(1, thin_tie.left, thin_tie.bottom, thin_tie.right, HEIGHT)
    feed_x = width - NWELL_INSET
    bus_bottom = pmos.top + metal_space
    bus = drawing.metal(1, pmos.left, bus_bottom, feed_x + WIRE / 2, bus_bottom + WIRE)
    for strip in pmos.net("VDDH"):
        drawing.metal(1, strip.box.left, strip.box.bottom, strip.box.right, bus.top)
    tie_strip = pmos.net("VDDH")[-1].box
    drawing.metal(1, tie_strip.left, vddh_tie.bottom, tie_strip.right, tie_strip.bottom)
    drawing.strip("VDDH")
    bus_y = (bus.bottom + bus.top) / 2
    drawing.via1(feed_x, bus_y, horizontal=False)
    drawing.via2(feed_x, strip_y("VDDH"), horizontal=False)
    drawing.riser(feed_x, strip_y("VDDH"), bus_y)

    # Pull-down gates: a poly bar over each device, contacted where the thin drains drop onto it
    pad_y = pulls.top + rule("Cnt.e") + CONT / 2
    pad_top = pad_y + poly_pad_half()
    for name in ("XPULL_N", "XPULL"):
        gates = pulls.gates(name)
        drawing.box("GatPolydrawing", gates[0].left, pulls.top + poly_to_activ, gates[-1].right, pad_top)
    a_buf_pads = [pad_on_poly(drawing, centre(gate), pad_y) for gate in pulls.gates("XPULL_N")[0::2]]
    a_n_pad = pad_on_poly(drawing, centre(pulls.gates("XPULL")[0]), pad_y)

    # A_BUF: both buffer drains down to the XPULL_N bar
    drop(drawing, thin_pmos.net("A_BUF")[0].box, a_buf_pads[0])
    drop(drawing, thin_nmos.net("A_BUF")[0].box, a_buf_pads[-1])

    # A_N: the inverter drains, joined over Metal2, down to the XPULL bar. The buffer gates are joined
    # in poly below the thin rows, and the NMOS one is contacted above its row onto the jumper.
    inverter_p, inverter_n = thin_pmos.net("A_N")[0], thin_nmos.net("A_N")[0]
    drop(drawing, inverter_n.box, a_n_pad)
    jumper_y = (thin_nmos.bottom + thin_nmos.top) / 2
    drawing.jumper([inverter_p.x, inverter_n.x], jumper_y)
    buffer_gates = [thin_pmos.device("XBUF_P").gates[0], thin_nmos.device("XBUF_N").gates[0]]
    thin_bar_bottom = pad_top + poly_space
    thin_bar_top = thin_bar_bottom + THIN_POLY_BAR
    if thin_bar_top + poly_space > thin_pmos.device("XINV_P").gates[0].bottom + 1e-6:
        raise ValueError("LSUP_X1: no room for the buffer's gate bar under the thin PMOS")
    for gate in buffer_gates:
        drawing.box("GatPolydrawing", gate.left, thin_bar_bottom, gate.right, gate.bottom)
    drawing.box("GatPolydrawing", buffer_gates[0].left, thin_bar_bottom, buffer_gates[1].right, thin_bar_top)
    buffer_x = centre(buffer_gates[1])
    buffer_y = thin_nmos.top + metal_space + PAD / 2
    drawing.box("GatPolydrawing", buffer_gates[1].left, buffer_gates[1].top, buffer_gates[1].right, buffer_y)
    pad_on_poly(drawing, buffer_x, buffer_y)
    drawing.via1(buffer_x, buffer_y, horizontal=False)
    drawing.riser(buffer_x, jumper_y, buffer_y)

    # A: the inverter gates joined in poly above the rows, under a pin kept M1.e from the VDD rail
    input_y = HEIGHT - rail_edge - wide_metal_space - WIRE / 2
    inverter_gates = [thin_pmos.device("XINV_P").gates[0], thin_nmos.device("XINV_N").gates[0]]
    for gate in inverter_gates:
        drawing.box("GatPolydrawing", gate.left, gate.top, gate.right, input_y + poly_pad_half())
    drawing.box("GatPolydrawing", inverter_gates[0].left, input_y - poly_pad_half(), inverter_gates[1].right,
                input_y + poly_pad_half())
    pad_on_poly(drawing, (inverter_gates[0].left + inverter_gates[1].right) / 2, input_y)
    input_pin = drawing.metal(1, thin_pmos.net("VDD")[0].box.right + metal_space, input_y - WIRE / 2,
                              thin_nmos.right, input_y + WIRE / 2)

    # LATCH: the XPULL drains joined over the pull-downs, the load's drain down onto them, and a
    # Metal2 jumper over X to the gates of XKEEP_N and XLOAD_N
    latch_strips = pulls.net("LATCH")
    latch_bar = drawing.metal(1, latch_strips[0].box.left, pulls.top + metal_space, latch_strips[-1].box.right,
                              pulls.top + metal_space + WIRE)
    for strip in latch_strips:
        drawing.metal(1, strip.box.left, strip.box.top, strip.box.right, latch_bar.top)
    load = pmos.net("LATCH")[0]
    drawing.metal(1, load.box.left, latch_bar.bottom, load.box.right, load.box.bottom)
    latch_gates = [block.device("XKEEP_N").gates[0], pmos.device("XLOAD_N").gates[0]]
    column = db.DBox(max(g.left for g in latch_gates), latch_gates[0].top, min(g.right for g in latch_gates),
                     latch_gates[1].bottom)
    drawing.box("GatPolydrawing", column.left, column.bottom, column.right, column.top)
    latch_y = (latch_bar.bottom + latch_bar.top) / 2
    pad_on_poly(drawing, centre(column), latch_y)
    drawing.jumper([latch_strips[-1].x, centre(column)], latch_y)

    # LATCH_N: riser from the keeper to the load, the XPULL_N drains over Metal2, and the comb of its gates
    keeper_n, load_n = block.net("LATCH_N")[0], pmos.net("LATCH_N")[0]
    riser = drawing.metal(1, keeper_n.box.left, keeper_n.box.bottom, keeper_n.box.right, load_n.box.bottom)
    comb_n = block.gates("XKEEP", "XOUT_N")
    comb_p = pmos.gates("XLOAD", "XOUT_P")
    nmos_bar_bottom = block.top + poly_to_activ
    pmos_bar_top = pmos.bottom - poly_to_activ
    drawing.box("GatPolydrawing", comb_n[0].left, nmos_bar_bottom, comb_n[-1].right, nmos_bar_bottom + POLY_BAR)
    drawing.box("GatPolydrawing", comb_p[0].left, pmos_bar_top - POLY_BAR, comb_p[-1].right, pmos_bar_top)
    spine = comb_n[1]
    drawing.box("GatPolydrawing", spine.left, nmos_bar_bottom, spine.right, pmos_bar_top)
    jumper_y = (pulls.bottom + pulls.top) / 2
    pad_on_poly(drawing, centre(spine), jumper_y)
    drawing.jumper([s.x for s in pulls.net("LATCH_N")] + [centre(spine), centre(riser)], jumper_y)

    # X: the keeper row's drain up to both PMOS drains, and the pin below the keepers kept M1.e from VSS
    output_n = block.net("X")[0]
    outputs_p = pmos.net("X")
    x_bar_top = pmos.bottom - metal_space
    drawing.metal(1, outputs_p[0].box.left, x_bar_top - WIRE, outputs_p[-1].box.right, x_bar_top)
    for strip in outputs_p:
        drawing.metal(1, strip.box.left, x_bar_top - WIRE, strip.box.right, strip.box.bottom)
    output_y = rail_edge + wide_metal_space + WIRE / 2
    drawing.metal(1, output_n.box.left, output_y, output_n.box.right, x_bar_top)
    grounds = [s.box for s in block.net("VSS")]
    output_pin = drawing.metal(1, grounds[0].right + metal_space, output_y - WIRE / 2,
                               grounds[-1].left - metal_space, output_y + WIRE / 2)

    drawing.port("A", 1, input_pin)
    drawing.port("X", 1, output_pin)
    return drawing


def pad_on_poly(drawing: Drawing, x: float, y: float) -> db.DBox:
    """A contact on poly with its poly and Metal1 pads."""
    half = poly_pad_half()
    drawing.box("GatPolydrawing", x - half, y - half, x + half, y + half)
    drawing.contact(x, y)
    return drawing.metal(1, x - half, y - PAD / 2, x + half, y + PAD / 2)


def drop(drawing: Drawing, strip: db.DBox, pad: db.DBox) -> None:
    """Metal1 from a drain strip down to a pad, with a jog where they do not line up."""
    x = centre(pad)
    half = rule("M1.a") / 2
    if strip.right < x - half or strip.left > x + half:
        drawing.metal(1, min(strip.left, x - half), pad.top - WIRE, max(strip.right, x + half), pad.top)
    drawing.metal(1, strip.left, pad.top - WIRE, strip.right, strip.top)
    drawing.metal(1, x - half, pad.bottom, x + half, pad.top)
