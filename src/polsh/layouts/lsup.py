"""LSUP_X1, the cross-coupled 1.2 V to 3.3 V level shifter.

The cell has three columns. The thin-oxide input stage sits at the left, with
its PMOS in one row under the VDD rail, the input inverter's PMOS in a pocket of
the VDD well below the end of that row, and the NMOS under the well. The two
pull-downs share one gate column in the middle, XPULL below XPULL_N, and keep
the VDD well and the VDDH well apart. The latch and the output stage sit at the
right, with XOUT_N, the keepers and XGATE_ON at the bottom and two rows of PMOS
in the VDDH well above them, so that the gates of XOUT_N, XKEEP, XOUT_P and
XLOAD form one column of LATCH_N.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from ..drawing import CONT, VIA, VIA_ENCLOSURE, VIA_SIDE_ENCLOSURE, Drawing, centre, poly_pad_half
from ..row import Row, place_row, reach, well
from ..rules import rule
from ..template import (HEIGHT, METAL1_INSET, NWELL_INSET, RAIL_WIDTH, THICK_OXIDE_INSET, TIE_WIDTH, Frame,
                        vss_limits)

SITES = 29

# Our own wire and poly widths (um). A wire takes a Via1 with its endcaps.
WIRE = 0.26
POLY_BAR = 0.30

# Half the height of a Via1 with its endcaps, which is also half a Metal2 wire
VIA_PAD = VIA / 2 + VIA_ENCLOSURE

# Devices whose left strip is the drain
DRAIN_FIRST = ("XINV_P", "XINV_N", "XKEEP", "XGATE_ON", "XOUT_P")


@dataclass
class Floorplan:
    thin_pmos: Row
    vdd_tie: db.DBox
    start: Row
    finish: Row
    inverter_p: Row
    inverter_n: Row
    lower: Row
    upper: Row
    output_n: Row
    keeper: Row
    keeper_n: Row
    gate_on: Row
    output_p: Row
    gate_off: Row
    loads: Row
    vddh_tie: db.DBox
    thick_well: db.DBox


def draw(schematic) -> Drawing:
    drawing = Drawing(Frame.of_sites("LSUP_X1", SITES))
    drawing.outline()
    drawing.rails()
    plan = place(drawing, schematic.device)
    draw_thick_oxide(drawing, plan)
    input_pin = wire_input_stage(drawing, plan)
    wire_pull_downs(drawing, plan)
    output_pin = wire_latch(drawing, plan)
    drawing.port("A", 1, input_pin)
    drawing.port("X", 1, output_pin)
    return drawing


def place(drawing: Drawing, device) -> Floorplan:
    """Places every device and both wells, and refuses a floorplan that breaks a rule."""
    width = drawing.frame.width
    thin_enclosure = rule("NW.c")
    thick_enclosure = rule("NW.c1")
    thin_space = rule("NW.d")
    thick_space = rule("NW.d1")
    psd_to_tie = rule("pSD.d1")
    activ_space = rule("Act.b")
    poly_space = rule("Gat.b")
    poly_to_activ = rule("Gat.d")
    oxide_past_activ = rule("TGO.a")
    oxide_past_gate = rule("TGO.c")
    thin_bottom = vss_limits().nmos_gate

    # Thin PMOS under the VDD rail
    thin_pmos = place_row(drawing, [device(n) for n in ("XAFTER", "XUP", "XUP_N", "XAFTER_N")],
                          NWELL_INSET + thin_enclosure, HEIGHT - NWELL_INSET - thin_enclosure, "top")
    thin_implant = reach(drawing, thin_pmos.placed[0], "pSDdrawing")
    overhang = thin_pmos.bottom - thin_pmos.gates("XUP")[0].bottom

    # Start NMOS with XSTART_N's gate Gat.b beside XUP's, and the inverter NMOS beside them
    probe = place_row(drawing.probe(), [device("XSTART"), device("XSTART_N")], 0, 0)
    start_left = thin_pmos.gates("XUP")[0].right + poly_space - probe.gates("XSTART_N")[0].left
    start = place_row(drawing, [device("XSTART"), device("XSTART_N")], start_left, thin_bottom)
    inverter_n = place_row(drawing, [device("XINV_N")], start.right + activ_space, thin_bottom,
                           drain_first=DRAIN_FIRST)

    # Inverter PMOS in a pocket of the well, Gat.d under the ends of the row's gates
    inverter_p = place_row(drawing, [device("XINV_P")], inverter_n.left,
                           thin_pmos.bottom - overhang - poly_to_activ, "top", drain_first=DRAIN_FIRST)

    # VDD tie beside the row, clear of the implant of both PMOS
    tie_left = thin_pmos.right + thin_implant.right + psd_to_tie
    tie_bottom = max(thin_pmos.bottom, inverter_p.top + thin_implant.top + psd_to_tie)
    vdd_tie = db.DBox(tie_left, tie_bottom, tie_left + TIE_WIDTH, thin_pmos.top)
    drawing.well_tie(vdd_tie.left, vdd_tie.bottom, vdd_tie.right, vdd_tie.top)

    # VDD well
    well_right = max(vdd_tie.right + rule("NW.e"), inverter_p.right + thin_enclosure)
    main_well = db.DBox(NWELL_INSET, thin_pmos.bottom - thin_enclosure, well_right, HEIGHT - NWELL_INSET)
    pocket = db.DBox(inverter_p.left - thin_enclosure, inverter_p.bottom - thin_enclosure, well_right,
                     main_well.bottom)
    well(drawing, [main_well, pocket], thick=False)
    if inverter_n.top + thin_space > pocket.bottom + 1e-6:
        raise ValueError("LSUP_X1: the inverter NMOS comes within NW.d of the well pocket")
    if vdd_tie.top + rule("NW.e") > main_well.top + 1e-6:
        raise ValueError("LSUP_X1: the VDD tie comes within NW.e of the top of its well")

    # Finishing NMOS NW.d under the well, their DRIVE strip over the start NMOS one
    probe = place_row(drawing.probe(), [device("XFINISH_N"), device("XFINISH")], 0, 0)
    finish = place_row(drawing, [device("XFINISH_N"), device("XFINISH")],
                       start.net("DRIVE")[0].x - probe.net("DRIVE")[0].x, main_well.bottom - thin_space - probe.top)
    start_reach = start.gates("XSTART")[0].top - start.top
    if finish.right + poly_to_activ > start.gates("XSTART")[0].left + 1e-6:
        raise ValueError("LSUP_X1: the finishing NMOS come within Gat.d of XSTART's gate")
    if finish.bottom - overhang - poly_space < start.top + start_reach - 1e-6:
        raise ValueError("LSUP_X1: the gates of the finishing NMOS come within Gat.b of the start NMOS")

    # Pull-downs on one gate column, NW.d1 beyond the VDD well, with room for a gate bar between them and
    # for the LATCH bar under them
    thin_right = max(r.right for r in (start, inverter_n, inverter_p, finish))
    pull_left = snap_up(max(well_right + thick_space, thin_right + oxide_past_activ + rule("TGO.b")))
    oxide_floor = THICK_OXIDE_INSET + oxide_past_gate
    pull_bottom = max(oxide_floor, RAIL_WIDTH / 2 + rule("M1.e") + WIRE + rule("M1.b"))
    lower = place_row(drawing, [device("XPULL")], pull_left, pull_bottom)
    upper = place_row(drawing, [device("XPULL_N")], pull_left, lower.top + rule("Gat.a") + 2 * poly_to_activ)
    if upper.top + oxide_past_gate > HEIGHT - THICK_OXIDE_INSET + 1e-6:
        raise ValueError("LSUP_X1: the stacked pull-downs do not fit under the thick-oxide inset")

    # XOUT_N beside the pull-downs, and XKEEP stacked on its second gate, which keeps their channels Gat.b1
    # apart and the end of its first gate Gat.d from XKEEP's Activ
    output_n = place_row(drawing, [device("XOUT_N")], lower.right + activ_space, oxide_floor)
    thick_overhang = output_n.bottom - output_n.gates("XOUT_N")[0].bottom
    stack_gap = max(rule("Gat.b1"), thick_overhang + poly_to_activ)
    probe = place_row(drawing.probe(), [device("XKEEP")], 0, 0, drain_first=DRAIN_FIRST)
    keeper = place_row(drawing, [device("XKEEP")],
                       output_n.gates("XOUT_N")[-1].left - probe.gates("XKEEP")[0].left, output_n.top + stack_gap,
                       drain_first=DRAIN_FIRST)
    if keeper.right > output_n.right + 1e-6 \
            or abs(keeper.net("VSS")[0].box.left - output_n.net("VSS")[-1].box.left) > 1e-6:
        raise ValueError("LSUP_X1: XKEEP does not line up with XOUT_N")

    # XKEEP_N beside XKEEP, and XGATE_ON clear of XKEEP_N's gate and Activ
    keeper_n = place_row(drawing, [device("XKEEP_N")], keeper.right + activ_space, keeper.bottom)
    keeper_n_gate = keeper_n.gates("XKEEP_N")[0]
    probe = place_row(drawing.probe(), [device("XGATE_ON")], 0, 0, drain_first=DRAIN_FIRST)
    gate_reach = probe.gates("XGATE_ON")[0].left - probe.left
    gate_on_left = snap_up(max(keeper_n_gate.right + poly_to_activ, keeper_n.right + poly_to_activ - gate_reach,
                               keeper_n_gate.right + poly_space - gate_reach))
    gate_on = place_row(drawing, [device("XGATE_ON")], gate_on_left, oxide_floor, drain_first=DRAIN_FIRST)
    if gate_on.right + oxide_past_activ > width - THICK_OXIDE_INSET + 1e-6:
        raise ValueError("LSUP_X1: the thick NMOS do not fit beside the pull-downs")

    # VDDH well: XOUT_P on XKEEP's gate with XGATE_OFF beside it, and the loads with XLOAD's gate on XOUT_P's
    well_left = lower.right + thick_space
    well_bottom = max(keeper.top, output_n.top, gate_on.top) + thick_space
    pmos_bottom = well_bottom + thick_enclosure
    keep_gate = keeper.gates("XKEEP")[0]
    probe = place_row(drawing.probe(), [device("XOUT_P")], 0, 0, drain_first=DRAIN_FIRST)
    output_left = snap_up(max(well_left + thick_enclosure, centre(keep_gate) - centre(probe.gates("XOUT_P")[0])))
    output_p = place_row(drawing, [device("XOUT_P")], output_left, pmos_bottom, drain_first=DRAIN_FIRST)
    gate_off = place_row(drawing, [device("XGATE_OFF")], output_p.right + activ_space, pmos_bottom)
    out_gate = output_p.gates("XOUT_P")[0]
    probe = place_row(drawing.probe(), [device("XLOAD"), device("XLOAD_N")], 0, 0)
    loads_left = snap_up(max(well_left + thick_enclosure, centre(out_gate) - centre(probe.gates("XLOAD")[0])))
    loads = place_row(drawing, [device("XLOAD"), device("XLOAD_N")], loads_left, output_p.top + stack_gap)
    for upper_gate, lower_gate in ((out_gate, keep_gate), (loads.gates("XLOAD")[0], out_gate)):
        if min(upper_gate.right, lower_gate.right) - max(upper_gate.left, lower_gate.left) < rule("Gat.a") - 1e-6:
            raise ValueError("LSUP_X1: the LATCH_N gates do not line up")

    # VDDH tie beyond the loads, above XGATE_OFF's implant
    thick_implant = reach(drawing, output_p.placed[0], "pSDdrawing")
    vddh_left = loads.right + thick_implant.right + psd_to_tie
    vddh_tie = db.DBox(vddh_left, gate_off.top + thick_implant.top + psd_to_tie, vddh_left + TIE_WIDTH, loads.top)
    drawing.well_tie(vddh_tie.left, vddh_tie.bottom, vddh_tie.right, vddh_tie.top)

    # VDDH well, with XGATE_OFF's implant carried up to the loads' one because the two lie closer than pSD.b
    thick_well = db.DBox(well_left, well_bottom,
                         max(gate_off.right + thick_enclosure, vddh_tie.right + rule("NW.e1")),
                         loads.top + thick_enclosure)
    if thick_well.right > width - NWELL_INSET + 1e-6 or thick_well.top > HEIGHT - NWELL_INSET + 1e-6:
        raise ValueError("LSUP_X1: the VDDH well does not fit inside the NWell inset")
    well(drawing, [thick_well], thick=True)
    drawing.box("pSDdrawing", gate_off.left - thick_implant.left, gate_off.top + thick_implant.top,
                loads.right + thick_implant.right, loads.bottom - thick_implant.bottom)

    return Floorplan(thin_pmos, vdd_tie, start, finish, inverter_p, inverter_n, lower, upper, output_n,
                     keeper, keeper_n, gate_on, output_p, gate_off, loads, vddh_tie, thick_well)


def draw_thick_oxide(drawing: Drawing, plan: Floorplan) -> None:
    """Replaces the PCells' thick oxide with one box over the thick NMOS and one over the VDDH well.

    The PCells draw the oxide 0.52 um past each NMOS along its gates, where TGO.c asks for 0.34 um, and
    the output stage needs the height that this saves. The layout is flattened here so that the PCells'
    own oxide can be cleared.
    """
    drawing.top.flatten(True)
    drawing.top.shapes(drawing.index("ThickGateOxdrawing")).clear()
    drawing.box("ThickGateOxdrawing", plan.lower.left - rule("TGO.a"), THICK_OXIDE_INSET,
                plan.gate_on.right + rule("TGO.a"), plan.upper.top + rule("TGO.c"))
    well_box = plan.thick_well
    drawing.box("ThickGateOxdrawing", well_box.left, well_box.bottom, well_box.right, well_box.top)


def input_tracks(plan: Floorplan) -> tuple:
    """Heights of the three Metal2 wires under the input stage, one Via1 pitch apart from the bottom of
    the finishing NMOS: A_N, DRIVE and the riser of XSTART_N's drain."""
    pitch = 2 * VIA_PAD + rule("Mn.b")
    bottom = snap(plan.finish.bottom + VIA_PAD)
    return bottom, bottom + pitch, bottom + 2 * pitch


def wire_input_stage(drawing: Drawing, plan: Floorplan) -> db.DBox:
    """Wires the thin-oxide stage and returns the pin of A."""
    metal_space = rule("M1.b")
    poly_to_activ = rule("Gat.d")
    half = poly_pad_half()
    pmos, start, finish = plan.thin_pmos, plan.start, plan.finish
    inverter_p, inverter_n = plan.inverter_p, plan.inverter_n

    # Supplies
    vdd = pmos.net("VDD")[0].box
    drawing.metal(1, vdd.left, vdd.bottom, vdd.right, HEIGHT)
    tie = plan.vdd_tie
    drawing.metal(1, tie.left, tie.bottom, tie.right, HEIGHT)
    inverter_vdd = inverter_p.net("VDD")[0].box
    drawing.metal(1, inverter_vdd.left, inverter_vdd.bottom, inverter_vdd.right, tie.bottom + WIRE)
    drawing.metal(1, inverter_vdd.left, tie.bottom, tie.right, tie.bottom + WIRE)
    for strip in start.net("VSS") + finish.net("VSS") + inverter_n.net("VSS"):
        drawing.metal(1, strip.box.left, 0, strip.box.right, strip.box.top)

    # A_N: the inverter's drains
    drain_n, drain_p = inverter_n.net("A_N")[0].box, inverter_p.net("A_N")[0].box
    drawing.metal(1, drain_n.left, drain_n.bottom, drain_n.right, drain_p.top)

    # A: XUP_N's gate down to XSTART_N's, a bar to the inverter's gates, and the pin between the inverter's
    # supply strips, which leave upwards and downwards
    up_gate, start_gate = pmos.gates("XUP_N")[0], start.gates("XSTART_N")[0]
    drawing.box("GatPolydrawing", start_gate.left, start.top + poly_to_activ, up_gate.right, up_gate.bottom)
    column_n, column_p = inverter_n.gates("XINV_N")[0], inverter_p.gates("XINV_P")[0]
    drawing.box("GatPolydrawing", column_n.left, column_n.top, column_n.right, column_p.bottom)
    input_y = snap((inverter_n.top + inverter_p.bottom) / 2)
    input_x = inverter_n.net("VSS")[0].x
    drawing.box("GatPolydrawing", start_gate.left, input_y - half, input_x + half, input_y + half)
    drawing.contact(input_x, input_y)
    pin_right = plan.lower.net("DRIVE")[0].box.left - metal_space
    input_pin = drawing.metal(1, input_x - CONT / 2, input_y - WIRE / 2, pin_right, input_y + WIRE / 2)

    # A_N: XSTART's gate up beside the finishing NMOS to a contact, XUP's gate down to it, and Metal2 over
    # the A column to the inverter's drains
    an_y = input_tracks(plan)[0]
    an_gate, up_n_gate = start.gates("XSTART")[0], pmos.gates("XUP")[0]
    an_x = finish.right + rule("Cnt.e") + CONT / 2
    drawing.box("GatPolydrawing", an_gate.left, start.top + poly_to_activ, an_gate.right, an_y + half)
    drawing.box("GatPolydrawing", an_x - half, an_y - half, an_x + half, an_y + half)
    drawing.box("GatPolydrawing", up_n_gate.left, an_y - half, up_n_gate.right, up_n_gate.bottom)
    drawing.contact(an_x, an_y)
    landing(drawing, an_x, an_y)
    metal2_wire(drawing, [an_x, drain_p.center().x], an_y)

    # DRIVE: the finishing and start drains, a jog through the channel to the row, and XFINISH_N's gate
    # contacted on the jog
    finish_drive, start_drive = finish.net("DRIVE")[0].box, start.net("DRIVE")[0].box
    drawing.metal(1, max(finish_drive.left, start_drive.left), start_drive.top,
                  min(finish_drive.right, start_drive.right), finish_drive.bottom)
    row_drive = pmos.net("DRIVE")[0].box
    channel_y = snap((finish.top + pmos.bottom) / 2)
    finish_drive_n = finish.net("DRIVE_N")[0].box
    d_x = finish_drive_n.right + metal_space + CONT / 2
    d_gate = finish.gates("XFINISH_N")[0]
    drawing.box("GatPolydrawing", d_gate.left, d_gate.top, d_gate.right, channel_y)
    drawing.box("GatPolydrawing", d_x - half, channel_y - half, d_x + half, channel_y + half)
    drawing.contact(d_x, channel_y)
    drawing.metal(1, d_x - CONT / 2, channel_y - WIRE / 2, finish_drive.right, channel_y + WIRE / 2)
    drawing.metal(1, finish_drive.left, finish_drive.top, finish_drive.right, channel_y)
    drawing.metal(1, row_drive.left, channel_y, row_drive.right, row_drive.bottom)

    # DRIVE_N: XFINISH's gate joined to XAFTER's through the channel
    dn_gate, after_gate = finish.gates("XFINISH")[0], pmos.gates("XAFTER")[0]
    drawing.box("GatPolydrawing", dn_gate.left, finish.top + poly_to_activ, after_gate.right,
                pmos.bottom - poly_to_activ)

    # Over the row, XAFTER's gate is contacted onto the DRIVE_N strip carried up at the left, and XAFTER_N's
    # gate goes over Metal2 onto the DRIVE strip, because the VDD strip leaves upwards between them.
    top_y = snap_up(pmos.top + metal_space + landing_length() / 2)
    pad_on_gate(drawing, after_gate, top_y)
    drawing.metal(1, finish_drive_n.left, top_y - WIRE / 2, centre(after_gate) + CONT / 2, top_y + WIRE / 2)
    drawing.metal(1, finish_drive_n.left, finish_drive_n.top, finish_drive_n.right, top_y)
    after_n_gate = pmos.gates("XAFTER_N")[0]
    after_n_x = centre(after_n_gate)
    pad_on_gate(drawing, after_n_gate, top_y)
    landing(drawing, after_n_x, top_y)
    drawing.via1(after_n_x, top_y, horizontal=False)
    jump_y = snap(pmos.top - (pmos.top - pmos.bottom) / 4)
    drawing.riser(after_n_x, jump_y, top_y)
    metal2_wire(drawing, [row_drive.center().x, after_n_x], jump_y, landed=(after_n_x,))
    return input_pin


def wire_pull_downs(drawing: Drawing, plan: Floorplan) -> None:
    """Joins the pull-downs' strips and carries DRIVE and DRIVE_N from the input stage over Metal2."""
    lower, upper, finish, start, pmos = plan.lower, plan.upper, plan.finish, plan.start, plan.thin_pmos

    # LATCH under XPULL, kept M1.e from the VSS rail
    latch = lower.net("LATCH")
    bar_bottom = RAIL_WIDTH / 2 + rule("M1.e")
    drawing.metal(1, latch[0].box.left, bar_bottom, latch[-1].box.right, bar_bottom + WIRE)
    for strip in latch:
        drawing.metal(1, strip.box.left, bar_bottom, strip.box.right, strip.box.bottom)

    # DRIVE over XPULL
    _, drive_y, riser_y = input_tracks(plan)
    metal2_wire(drawing, [finish.net("DRIVE")[0].x] + [s.x for s in lower.net("DRIVE")], drive_y)

    # DRIVE_N over the lower part of the row and XPULL_N, with XSTART_N's drain carried up past DRIVE
    drive_n_y = snap(pmos.bottom + (pmos.top - pmos.bottom) / 3)
    start_drive_n = start.net("DRIVE_N")[0].box
    start_x = start_drive_n.center().x
    drawing.metal(1, start_drive_n.left, start_drive_n.top, start_drive_n.right, riser_y + VIA_PAD)
    drawing.via1(start_x, riser_y, horizontal=False)
    drawing.riser(start_x, riser_y, drive_n_y)
    metal2_wire(drawing, [finish.net("DRIVE_N")[0].x, start_x, pmos.net("DRIVE_N")[0].x]
                + [s.x for s in upper.net("DRIVE_N")], drive_n_y, landed=(start_x,))


def wire_latch(drawing: Drawing, plan: Floorplan) -> db.DBox:
    """Wires the latch, the output stage and the pull-downs' gate, and returns the pin of X."""
    metal_space = rule("M1.b")
    contact_to_activ = rule("Cnt.e")
    half = poly_pad_half()
    lower, upper = plan.lower, plan.upper
    output_n, keeper, keeper_n, gate_on = plan.output_n, plan.keeper, plan.keeper_n, plan.gate_on
    output_p, gate_off, loads = plan.output_p, plan.gate_off, plan.loads

    # VSS
    for strip in output_n.net("VSS"):
        drawing.metal(1, strip.box.left, 0, strip.box.right, strip.box.top)
    keeper_vss, output_vss = keeper.net("VSS")[0].box, output_n.net("VSS")[-1].box
    drawing.metal(1, keeper_vss.left, output_vss.top, keeper_vss.right, keeper_vss.bottom)
    drawing.metal(1, keeper_vss.left, keeper.bottom, keeper_n.net("VSS")[0].box.right, keeper.top)

    # X: the pin between XOUT_N's VSS strips, kept M1.e from the rail, and XOUT_P's drain over Metal2
    output_y = RAIL_WIDTH / 2 + rule("M1.e") + WIRE / 2
    grounds = [s.box for s in output_n.net("VSS")]
    output_pin = drawing.metal(1, grounds[0].right + metal_space, output_y - WIRE / 2,
                               grounds[-1].left - metal_space, output_y + WIRE / 2)
    drain_n, drain_p = output_n.net("X")[0].box, output_p.net("X")[0].box
    drawing.metal(1, drain_n.left, output_pin.top, drain_n.right, drain_n.bottom)
    low_y, high_y = snap(drain_n.top - VIA_PAD), snap(drain_p.bottom + VIA_PAD)
    drawing.via1(drain_n.center().x, low_y, horizontal=False)
    drawing.via1(drain_p.center().x, high_y, horizontal=False)
    side = VIA / 2 + VIA_SIDE_ENCLOSURE
    drawing.metal(2, min(drain_n.center().x, drain_p.center().x) - side, low_y,
                  max(drain_n.center().x, drain_p.center().x) + side, high_y)

    # LATCH_N gates: XOUT_N's pair joined under it, and XOUT_P's gate down onto XKEEP's
    gates = output_n.gates("XOUT_N")
    bar_top = gates[0].bottom
    drawing.box("GatPolydrawing", gates[0].left, bar_top - POLY_BAR, gates[-1].right, bar_top)
    keep_gate, out_gate = keeper.gates("XKEEP")[0], output_p.gates("XOUT_P")[0]
    drawing.box("GatPolydrawing", max(keep_gate.left, out_gate.left), keep_gate.top,
                min(keep_gate.right, out_gate.right), out_gate.bottom)

    # LATCH: XPULL's last strip across to XKEEP's drain, and XKEEP_N's gate contacted above it
    latch_strip = keeper.net("LATCH")[0].box
    pull_latch = lower.net("LATCH")[-1].box
    latch_y = snap((keeper.bottom + keeper.top) / 2)
    drawing.metal(1, pull_latch.left, latch_y - WIRE / 2, latch_strip.right, latch_y + WIRE / 2)
    keep_n_gate = keeper_n.gates("XKEEP_N")[0]
    keep_n_y = snap(keeper_n.top + metal_space + WIRE / 2)
    pad_on_gate(drawing, keep_n_gate, keep_n_y)
    drawing.metal(1, latch_strip.left, latch_strip.bottom, latch_strip.right, keep_n_y + WIRE / 2)
    drawing.metal(1, latch_strip.left, keep_n_y - WIRE / 2, centre(keep_n_gate) + CONT / 2, keep_n_y + WIRE / 2)

    # LATCH over Metal2, up beside the pull-downs to XLOAD's drain and XLOAD_N's gate over the loads
    load_latch = loads.net("LATCH")[0].box
    load_n_gate = loads.device("XLOAD_N").gates[0]
    top_y = snap(loads.top + contact_to_activ + CONT / 2)
    pad_on_gate(drawing, load_n_gate, top_y)
    landing(drawing, centre(load_n_gate), top_y)
    drawing.metal(1, load_latch.left, load_latch.top, load_latch.right, top_y + VIA_PAD)
    latch_x = snap((pull_latch.right + latch_strip.left) / 2)
    drawing.via1(latch_x, latch_y, horizontal=False)
    drawing.riser(latch_x, latch_y, top_y)
    metal2_wire(drawing, [latch_x, load_latch.center().x, centre(load_n_gate)], top_y, landed=(latch_x,))

    # LATCH_N: a bar over the pull-downs to XLOAD_N's drain and XLOAD's gate
    latch_n = upper.net("LATCH_N")
    bar_bottom = upper.top + metal_space
    load_latch_n = loads.net("LATCH_N")[0].box
    drawing.metal(1, latch_n[0].box.left, bar_bottom, load_latch_n.right, bar_bottom + WIRE)
    for strip in latch_n:
        drawing.metal(1, strip.box.left, strip.box.top, strip.box.right, bar_bottom)
    drawing.metal(1, load_latch_n.left, load_latch_n.top, load_latch_n.right, bar_bottom)
    load_gate = loads.device("XLOAD").gates[0]
    pad_on_gate(drawing, load_gate, top_y)
    drawing.metal(1, centre(load_gate) - CONT / 2, top_y, centre(load_gate) + CONT / 2, bar_bottom)

    # LATCH_N: XKEEP_N's drain over Metal2 up to XLOAD_N's
    keeper_latch_n = keeper_n.net("LATCH_N")[0].box
    riser_x = keeper_latch_n.center().x
    riser_low = snap((keeper_n.bottom + keeper_n.top) / 2)
    riser_high = snap((loads.bottom + loads.top) / 2)
    landing(drawing, riser_x, riser_low)
    drawing.via1(riser_x, riser_low, horizontal=False)
    drawing.riser(riser_x, riser_low, riser_high)
    metal2_wire(drawing, [load_latch_n.center().x, riser_x], riser_high, landed=(riser_x,))

    # PULL_GATE: the pull-downs' gates joined by a bar between the two and contacted beyond their end, then
    # across under XGATE_OFF to the sources of XGATE_OFF and XGATE_ON
    pull_gates = lower.gates("XPULL")
    gate_y = snap((lower.top + upper.bottom) / 2)
    gate_x = lower.right + contact_to_activ + CONT / 2
    bar = rule("Gat.a")
    drawing.box("GatPolydrawing", pull_gates[0].left, gate_y - bar / 2, gate_x, gate_y + bar / 2)
    drawing.box("GatPolydrawing", gate_x - half, gate_y - half, gate_x + half, gate_y + half)
    drawing.contact(gate_x, gate_y)
    off_source, on_source = gate_off.net("PULL_GATE")[0].box, gate_on.net("PULL_GATE")[0].box
    wire_y = snap((keep_n_y + WIRE / 2 + gate_off.bottom) / 2)
    drawing.metal(1, gate_x - CONT / 2, min(gate_y, wire_y) - WIRE / 2, gate_x + CONT / 2,
                  max(gate_y, wire_y) + WIRE / 2)
    drawing.metal(1, gate_x - CONT / 2, wire_y - WIRE / 2, on_source.right, wire_y + WIRE / 2)
    drawing.metal(1, off_source.left, wire_y, off_source.right, off_source.bottom)
    drawing.metal(1, on_source.left, on_source.top, on_source.right, wire_y)

    # VDDH gates: XGATE_ON's up beside XKEEP_N and across, Gat.b above XKEEP_N's gate contact, to XGATE_OFF's
    off_gate, on_gate = gate_off.gates("XGATE_OFF")[0], gate_on.gates("XGATE_ON")[0]
    jog_bottom = keep_n_y + half + rule("Gat.b")
    if jog_bottom + POLY_BAR + rule("Gat.d") > gate_off.bottom + 1e-6:
        raise ValueError("LSUP_X1: no room for the VDDH gate jog under XGATE_OFF")
    drawing.box("GatPolydrawing", off_gate.left, jog_bottom, on_gate.right, jog_bottom + POLY_BAR)
    drawing.box("GatPolydrawing", off_gate.left, jog_bottom, off_gate.right, off_gate.bottom)
    drawing.box("GatPolydrawing", on_gate.left, on_gate.top, on_gate.right, jog_bottom + POLY_BAR)

    # VDDH: the Metal3 strip, the gates contacted under XGATE_ON and dropped onto it
    strip = drawing.strip("VDDH")
    strip_y = (strip.bottom + strip.top) / 2
    under_y = snap(gate_on.bottom - contact_to_activ - CONT / 2)
    pad_on_gate(drawing, on_gate, under_y)
    landing(drawing, centre(on_gate), under_y, horizontal=True)
    drawing.via1(centre(on_gate), under_y, horizontal=False)
    drawing.via2(centre(on_gate), strip_y, horizontal=False)
    drawing.riser(centre(on_gate), under_y, strip_y)

    # VDDH: XOUT_P's source up to the loads' one, the tie along under the loads, and Metal2 down to the strip
    source_p, source_loads = output_p.net("VDDH")[0].box, loads.net("VDDH")[0].box
    drawing.metal(1, min(source_p.left, source_loads.left), source_p.top - WIRE,
                  max(source_p.right, source_loads.right), source_loads.bottom)
    tie = plan.vddh_tie
    link_top = loads.bottom - metal_space
    drawing.metal(1, source_p.left, link_top - WIRE, tie.right, link_top)
    feed_y = snap(source_p.bottom + VIA_PAD)
    drawing.via1(source_p.center().x, feed_y, horizontal=False)
    drawing.via2(source_p.center().x, strip_y, horizontal=False)
    drawing.riser(source_p.center().x, strip_y, feed_y)

    # XGATE_OFF's drain along its row and down the right edge to VSS
    width = drawing.frame.width
    off_drain = gate_off.net("VSS")[0].box
    edge_x = width - METAL1_INSET - WIRE
    drawing.metal(1, off_drain.left, off_drain.bottom, edge_x + WIRE, off_drain.top)
    drawing.metal(1, edge_x, 0, edge_x + WIRE, off_drain.top)

    # XGATE_ON's drain over Metal2 up the right edge to VDD, half of Mn.b inside the side and the top
    on_drain = gate_on.net("VDD")[0].box
    edge_space = rule("Mn.b") / 2
    vdd_x = snap_down(width - edge_space - VIA_PAD)
    on_y = snap(strip_y + 2 * VIA_PAD + rule("Mn.b"))
    drawing.via1(on_drain.center().x, on_y, horizontal=False)
    metal2_wire(drawing, [on_drain.center().x, vdd_x], on_y, landed=(on_drain.center().x, vdd_x))
    rail_y = snap_down(HEIGHT - edge_space - VIA_PAD)
    drawing.via1(vdd_x, rail_y, horizontal=False)
    drawing.riser(vdd_x, on_y, rail_y)
    return output_pin


def pad_on_gate(drawing: Drawing, gate: db.DBox, y: float) -> db.DBox:
    """A gate carried to height y and contacted there, with a Metal1 pad of one wire's height."""
    half = poly_pad_half()
    x = centre(gate)
    drawing.box("GatPolydrawing", gate.left, min(gate.top, y), gate.right, max(gate.bottom, y))
    drawing.box("GatPolydrawing", x - half, y - half, x + half, y + half)
    drawing.contact(x, y)
    return drawing.metal(1, x - CONT / 2, y - WIRE / 2, x + CONT / 2, y + WIRE / 2)


def landing(drawing: Drawing, x: float, y: float, horizontal: bool = False) -> db.DBox:
    """A Metal1 pad under a Via1 where little else is drawn, as wide as the Via1's own pad and long enough
    for M1.d."""
    width, length = VIA + 2 * VIA_SIDE_ENCLOSURE, landing_length()
    if horizontal:
        return drawing.metal(1, x - length / 2, y - width / 2, x + length / 2, y + width / 2)
    return drawing.metal(1, x - width / 2, y - length / 2, x + width / 2, y + length / 2)


def landing_length() -> float:
    return snap_up(rule("M1.d") / (VIA + 2 * VIA_SIDE_ENCLOSURE))


def metal2_wire(drawing: Drawing, points: list, y: float, landed: tuple = ()) -> db.DBox:
    """A Metal2 wire at height y, as wide as the Via1 pads on it, with a Via1 down at each x except those
    already landed."""
    for x in points:
        if not any(abs(x - other) < 1e-6 for other in landed):
            drawing.via1(x, y, horizontal=False)
    end = VIA / 2 + rule("V1.c1")
    return drawing.metal(2, min(points) - end, y - VIA_PAD, max(points) + end, y + VIA_PAD)


def snap(value: float) -> float:
    grid = rule("grid")
    return round(round(value / grid) * grid, 3)


def snap_down(value: float) -> float:
    grid = rule("grid")
    return round(math.floor(value / grid + 1e-6) * grid, 3)


def snap_up(value: float) -> float:
    grid = rule("grid")
    return round(math.ceil(value / grid - 1e-6) * grid, 3)
