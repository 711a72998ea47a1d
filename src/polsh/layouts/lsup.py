"""LSUP_X1, the cross-coupled 1.2 V to 3.3 V level shifter.

The two thin-oxide inverters sit at the left in their own VDD well. The
thick-oxide NMOS stand in one row at the bottom and the thick-oxide PMOS in
one row under the VDDH bus, and each latch node rises as one Metal1 riser
from a keeper's drain to the drain of the load above it, since keeper and load
share one gate. Sources are the even contact strips and drains the odd ones.
The gate pads and the few horizontal wires run in the gap between the rows.
"""

import klayout.db as db

from ..drawing import Drawing
from ..template import (Frame, NWELL_INSET, SITE_WIDTH, THICK_OXIDE_INSET, THICK_TIE_WELL_ENCLOSURE,
                        TIE_WELL_ENCLOSURE, TIE_WIDTH, strip_y)

# Rules of the kit's deck that set the floorplan (um)
THIN_WELL_ENCLOSURE = 0.31      # NW.c, NW.d
THICK_WELL_ENCLOSURE = 0.62     # NW.c1, NW.d1
WELL_SPACE = 1.80               # NW.b1
PSD_TO_TIE = 0.21               # PCell pSD 0.18 past Activ, then pSD.d1
OXIDE_TO_THIN_ACTIV = 0.27      # TGO.b
OXIDE_PAST_ACTIV = 0.27         # TGO.a, as the nmosHV PCell draws it
OXIDE_BELOW_ACTIV = 0.52        # nmosHV PCell: 0.18 poly endcap and TGO.c

# Our own floorplan
THIN_NMOS_BOTTOM = 0.40
THIN_GAP = 0.30                 # the PMOS' pSD then merge
POLY_HOP = 0.45                 # from a riser to the poly pad beyond it
DEVICE_GAP = 0.50
PAD_CLEARANCE = 0.35
PMOS_TOP = 5.20
VDDH_BUS = (5.40, 5.80)
PAD = 0.32
WIRE = 0.20


def draw(schematic) -> Drawing:
    device = schematic.device
    thin = [(device("XINV_N"), device("XINV_P")), (device("XBUF_N"), device("XBUF_P"))]
    nmos_row = [device(name) for name in ("XPULL", "XKEEP", "XPULL_N", "XKEEP_N", "XOUT_N")]
    pmos_over = {"XKEEP": device("XLOAD"), "XKEEP_N": device("XLOAD_N"), "XOUT_N": device("XOUT_P")}

    # Horizontal floorplan, from the Activ widths that the PCells draw
    probe = Drawing(Frame.of_sites("LSUP_X1", 1))
    width_of = {d.name: probe.place(d, 0, 0).activ.width()
                for d in [d for pair in thin for d in pair] + nmos_row + list(pmos_over.values())}
    thin_tie_left = NWELL_INSET + TIE_WELL_ENCLOSURE
    thin_lefts = [thin_tie_left + TIE_WIDTH + PSD_TO_TIE]
    thin_lefts.append(thin_lefts[0] + max(width_of[d.name] for d in thin[0]) + THIN_GAP)
    thin_right = thin_lefts[1] + max(width_of[d.name] for d in thin[1])
    thin_well_right = thin_lefts[1] + width_of["XBUF_P"] + THIN_WELL_ENCLOSURE
    # A pull-down taller than the thin NMOS reaches past the bottom of the thin
    # well, so it must also keep NW.d1 from that well's side
    x = max(thin_right + OXIDE_TO_THIN_ACTIV + OXIDE_PAST_ACTIV, thin_well_right + THICK_WELL_ENCLOSURE)
    lefts = {}
    for nmos in nmos_row:
        lefts[nmos.name] = x
        pmos = pmos_over.get(nmos.name)
        x += max(width_of[nmos.name], width_of[pmos.name] if pmos else 0) + DEVICE_GAP
    least_pmos_left = thin_well_right + WELL_SPACE + THICK_WELL_ENCLOSURE
    shift = max(0.0, least_pmos_left - lefts["XKEEP"])
    lefts = {name: left + shift for name, left in lefts.items()}
    pmos_right = lefts["XOUT_N"] + width_of["XOUT_P"]
    tie_left = pmos_right + PSD_TO_TIE
    thick_well_right = tie_left + TIE_WIDTH + THICK_TIE_WELL_ENCLOSURE
    sites = int((thick_well_right + NWELL_INSET) / SITE_WIDTH - 1e-9) + 1

    drawing = Drawing(Frame.of_sites("LSUP_X1", sites))
    drawing.outline()
    drawing.rails()
    height = drawing.frame.height

    # Devices
    thick_bottom = THICK_OXIDE_INSET + OXIDE_BELOW_ACTIV
    (inv_n, inv_p), (buf_n, buf_p) = [
        (drawing.place(n, left, THIN_NMOS_BOTTOM), drawing.place(p, left, PMOS_TOP - finger_width(p)))
        for left, (n, p) in zip(thin_lefts, thin)]
    lower = {d.name: drawing.place(d, lefts[d.name], thick_bottom) for d in nmos_row}
    upper = {under: drawing.place(p, lefts[under], PMOS_TOP - finger_width(p)) for under, p in pmos_over.items()}
    thick_pmos = list(upper.values())

    # The upper wires run over the thick-oxide devices only, so the thin PMOS
    # need clear only the lower pads, which lets the pull-downs grow taller
    nmos_top = max([inv_n.activ.top, buf_n.activ.top] + [n.activ.top for n in lower.values()])
    thin_pmos_bottom = min(inv_p.activ.bottom, buf_p.activ.bottom)
    thick_pmos_bottom = min(p.activ.bottom for p in thick_pmos)
    lower_pads = nmos_top + PAD_CLEARANCE
    upper_pads = thick_pmos_bottom - PAD_CLEARANCE
    if upper_pads - lower_pads < PAD + 0.18 or thin_pmos_bottom - lower_pads < PAD_CLEARANCE:
        raise ValueError(f"LSUP_X1: {thick_pmos_bottom - nmos_top:.3f} um between the rows leaves no room for gate pads")

    # Wells, implant and thick oxide
    drawing.box("NWelldrawing", NWELL_INSET, thin_pmos_bottom - THIN_WELL_ENCLOSURE,
                thin_well_right, PMOS_TOP + THIN_WELL_ENCLOSURE)
    well_bottom = thick_pmos_bottom - THICK_WELL_ENCLOSURE
    if well_bottom < max(n.activ.top for n in lower.values()) + THICK_WELL_ENCLOSURE - 1e-6:
        raise ValueError("LSUP_X1: the thick-oxide PMOS and NMOS are too wide for the cell height")
    well_left = lefts["XKEEP"] - THICK_WELL_ENCLOSURE
    drawing.box("NWelldrawing", well_left, well_bottom, thick_well_right, PMOS_TOP + THICK_WELL_ENCLOSURE)
    drawing.box("pSDdrawing", lefts["XKEEP"] - 0.18, thick_pmos_bottom - 0.40, pmos_right + 0.18, PMOS_TOP + 0.40)
    oxide_left = lefts["XPULL"] - OXIDE_PAST_ACTIV
    drawing.box("ThickGateOxdrawing", oxide_left, thick_bottom - OXIDE_BELOW_ACTIV, thick_well_right, well_bottom)
    drawing.box("ThickGateOxdrawing", well_left, well_bottom, thick_well_right, PMOS_TOP + THICK_WELL_ENCLOSURE)

    # Well ties
    thin_tie = drawing.well_tie(thin_tie_left, inv_p.activ.bottom, thin_tie_left + TIE_WIDTH, inv_p.activ.top)
    drawing.metal(1, thin_tie.left, thin_tie.bottom, thin_tie.right, height)
    thick_tie = drawing.well_tie(tie_left, thick_pmos_bottom, tie_left + TIE_WIDTH, PMOS_TOP)

    # Sources to the rails, thick PMOS sources to the VDDH bus and its strip
    for nmos in [inv_n, buf_n] + list(lower.values()):
        for strip in nmos.contacts[0::2]:
            drawing.metal(1, strip.left, 0, strip.right, strip.top)
    for strip in inv_p.contacts[0::2] + buf_p.contacts[0::2]:
        drawing.metal(1, strip.left, strip.bottom, strip.right, height)
    bus = drawing.metal(1, min(p.left for p in thick_pmos), VDDH_BUS[0], thick_tie.right, VDDH_BUS[1])
    for pmos in thick_pmos:
        for strip in pmos.contacts[0::2]:
            drawing.metal(1, strip.left, strip.bottom, strip.right, bus.top)
    drawing.metal(1, thick_tie.left, thick_tie.bottom, thick_tie.right, bus.top)
    drawing.strip("VDDH")
    feed_x = (thick_tie.left + thick_tie.right) / 2
    bus_y = (bus.bottom + bus.top) / 2
    drawing.via1(feed_x, bus_y, horizontal=False)
    drawing.via2(feed_x, strip_y("VDDH"), horizontal=False)
    drawing.metal(2, feed_x - 0.105, strip_y("VDDH"), feed_x + 0.105, bus_y)

    # Risers: each latch node and X from the NMOS drain to the PMOS drain above
    risers = {}
    for under, pmos in upper.items():
        low, high = lower[under].contacts[1], pmos.contacts[1]
        risers[under] = drawing.metal(1, low.left, low.bottom, low.right, high.top)
    inverter_riser, buffer_riser = [
        drawing.metal(1, n.contacts[1].left, n.contacts[1].bottom, n.contacts[1].right, p.contacts[1].top)
        for n, p in ((inv_n, inv_p), (buf_n, buf_p))]
    latch, latch_n, x_out = risers["XKEEP"], risers["XKEEP_N"], risers["XOUT_N"]

    # Drains away from the risers, joined to them over Metal2 at mid-height
    join_drains(drawing, [lower["XPULL"]], latch)
    join_drains(drawing, [lower["XPULL_N"]], latch_n)
    join_drains(drawing, [upper["XOUT_N"]], x_out)

    # Gate pads
    input_pad = gate_pad(drawing, inv_n.gates + inv_p.gates, lower_pads, inv_n.contacts[0])
    buffer_pad = gate_pad(drawing, buf_n.gates + buf_p.gates, lower_pads, buf_n.contacts[0])
    hop_x = (buffer_riser.left + buffer_riser.right) / 2 + POLY_HOP
    hop_pad = poly_pad(drawing, hop_x, lower_pads, buffer_pad)
    pull_latch = gate_pad(drawing, lower["XPULL"].gates, lower_pads)
    pull_latch_n = gate_pad(drawing, lower["XPULL_N"].gates, lower_pads)
    load_latch = gate_pad(drawing, lower["XKEEP"].gates + upper["XKEEP"].gates, upper_pads)
    load_latch_n = gate_pad(drawing, lower["XKEEP_N"].gates + upper["XKEEP_N"].gates, upper_pads)
    output = gate_pad(drawing, lower["XOUT_N"].gates + upper["XOUT_N"].gates, upper_pads)

    # A: a pin bar out to the left of the input gate
    input_pin = drawing.metal(1, NWELL_INSET, input_pad.bottom, input_pad.right, input_pad.top)

    # A_N: inverter drain to the buffer's gate, under the buffer's drain in poly, on to the LATCH pull-down
    drawing.metal(1, inverter_riser.left, lower_pads - WIRE / 2, buffer_pad.right, lower_pads + WIRE / 2)
    drawing.metal(1, hop_pad.left, lower_pads - WIRE / 2, pad_x(pull_latch) + 0.1, lower_pads + WIRE / 2)

    # A_BUF: buffer drain to the LATCH_N pull-down, over Metal2
    buffer_x = (buffer_riser.left + buffer_riser.right) / 2
    drawing.via1(buffer_x, lower_pads, horizontal=False)
    drawing.via1(pad_x(pull_latch_n), lower_pads)
    drawing.metal(2, buffer_x - 0.105, lower_pads - 0.105, pad_x(pull_latch_n) + 0.145, lower_pads + 0.105)

    # LATCH: its riser to the gate of XLOAD_N and XKEEP_N
    drawing.metal(1, latch.left, upper_pads - WIRE / 2, pad_x(load_latch_n) + 0.1, upper_pads + WIRE / 2)

    # LATCH_N: its riser to the output inverter, and over Metal2 to the gate of XLOAD and XKEEP
    drawing.metal(1, latch_n.left, upper_pads - WIRE / 2, pad_x(output) + 0.1, upper_pads + WIRE / 2)
    jumper_x = (latch_n.left + latch_n.right) / 2
    drawing.via1(pad_x(load_latch), upper_pads)
    drawing.via1(jumper_x, upper_pads)
    drawing.metal(2, pad_x(load_latch) - 0.145, upper_pads - 0.105, jumper_x + 0.145, upper_pads + 0.105)

    # Ports
    drawing.port("A", 1, input_pin)
    drawing.port("X", 1, x_out)
    return drawing


def finger_width(device) -> float:
    return device.width / device.fingers


def pad_x(pad: db.DBox) -> float:
    return (pad.left + pad.right) / 2


def join_drains(drawing: Drawing, placed: list, riser: db.DBox) -> None:
    """Joins every drain strip of the devices to a riser with a Metal2 bar at their mid-height."""
    first = placed[0]
    y = (first.activ.bottom + first.activ.top) / 2
    points = [(riser.left + riser.right) / 2]
    for device in placed:
        for strip in device.contacts[1::2]:
            if strip.right < riser.left or strip.left > riser.right:
                points.append((strip.left + strip.right) / 2)
    for x in points:
        drawing.via1(x, y, horizontal=False)
    drawing.metal(2, min(points) - 0.105, y - 0.105, max(points) + 0.105, y + 0.105)


def poly_pad(drawing: Drawing, x: float, y: float, start: db.DBox) -> db.DBox:
    """A contacted poly pad at (x, y), joined in poly from a gate pad at the same height."""
    half = 0.15
    drawing.box("GatPolydrawing", pad_x(start), y - half, x + half, y + half)
    drawing.contact(x, y)
    return drawing.metal(1, x - 0.15, y - PAD / 2, x + 0.15, y + PAD / 2)


def gate_pad(drawing: Drawing, gates: list, y: float, over=None) -> db.DBox:
    """Joins gates with a poly bar at height y and contacts it over the first gate or a given strip."""
    half = 0.15
    left = min(g.left for g in gates)
    right = max(g.right for g in gates)
    for gate in gates:
        drawing.box("GatPolydrawing", gate.left, min(gate.bottom, y - half), gate.right, max(gate.top, y + half))
    first = min(gates, key=lambda g: g.left)
    centre = (first.left + first.right) / 2 if over is None else (over.left + over.right) / 2
    drawing.box("GatPolydrawing", min(left, centre - half), y - half, max(right, centre + half), y + half)
    drawing.contact(centre, y)
    return drawing.metal(1, centre - 0.15, y - PAD / 2, centre + 0.15, y + PAD / 2)
