"""The edge insets and VSS-edge limits that Drawing.finish() holds every cell to."""

import pytest

from polsh.drawing import Drawing
from polsh.template import Frame, TemplateError, vss_limits

WIDTH, HEIGHT = 4.8, 6.72
STEP = 0.005

EVERY_EDGE = [("NWelldrawing", 0.90), ("pSDdrawing", 0.16), ("ThickGateOxdrawing", 0.43)]
SIDES = [("Activdrawing", 0.12), ("GatPolydrawing", 0.09)]


def drawing() -> Drawing:
    result = Drawing(Frame.of_sites("T", 10))
    result.rails()
    return result


def inset_box(inset: float, side: str = "", step: float = 0.0) -> list:
    """A box on every inset, with one side moved outwards by step."""
    box = {"left": inset, "bottom": inset, "right": WIDTH - inset, "top": HEIGHT - inset}
    if side in ("left", "bottom"):
        box[side] -= step
    elif side:
        box[side] += step
    return [box["left"], box["bottom"], box["right"], box["top"]]


def test_rails_alone_pass():
    drawing().finish()


# Layers held inside every edge

@pytest.mark.parametrize("layer, inset", EVERY_EDGE)
def test_box_on_every_inset_passes(layer, inset):
    cell = drawing()
    cell.box(layer, *inset_box(inset))
    cell.finish()


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("layer, inset", EVERY_EDGE)
def test_box_past_an_inset_is_refused(layer, inset, side):
    cell = drawing()
    cell.box(layer, *inset_box(inset, side, STEP))
    with pytest.raises(TemplateError, match=layer):
        cell.finish()


# Layers held inside the left and right edges

@pytest.mark.parametrize("layer, inset", SIDES)
def test_box_on_side_insets_passes(layer, inset):
    cell = drawing()
    cell.box(layer, inset, 2.0, WIDTH - inset, 3.0)
    cell.finish()


@pytest.mark.parametrize("layer, inset", SIDES)
def test_box_past_left_inset_is_refused(layer, inset):
    cell = drawing()
    cell.box(layer, inset - STEP, 2.0, WIDTH - inset, 3.0)
    with pytest.raises(TemplateError, match=layer):
        cell.finish()


@pytest.mark.parametrize("layer, inset", SIDES)
def test_box_past_right_inset_is_refused(layer, inset):
    cell = drawing()
    cell.box(layer, inset, 2.0, WIDTH - inset + STEP, 3.0)
    with pytest.raises(TemplateError, match=layer):
        cell.finish()


@pytest.mark.parametrize("layer, inset", SIDES)
def test_box_may_reach_top_edge(layer, inset):
    cell = drawing()
    cell.box(layer, inset, 3.0, WIDTH - inset, HEIGHT)
    cell.finish()


# Metal1 apart from the rails

def test_metal1_on_side_insets_passes():
    cell = drawing()
    cell.metal(1, 0.11, 2.0, WIDTH - 0.11, 2.5)
    cell.finish()


def test_metal1_past_left_inset_is_refused():
    cell = drawing()
    cell.metal(1, 0.11 - STEP, 2.0, 1.0, 2.5)
    with pytest.raises(TemplateError, match="Metal1"):
        cell.finish()


def test_metal1_past_right_inset_is_refused():
    cell = drawing()
    cell.metal(1, 3.0, 2.0, WIDTH - 0.11 + STEP, 2.5)
    with pytest.raises(TemplateError, match="Metal1"):
        cell.finish()


def test_metal1_joined_to_a_rail_inside_the_insets_passes():
    cell = drawing()
    cell.metal(1, 1.0, 0, 1.2, 3.0)
    cell.finish()


def test_metal1_strap_from_a_rail_along_a_side_is_refused():
    cell = drawing()
    cell.metal(1, 0, 3.0, 0.2, HEIGHT)
    with pytest.raises(TemplateError, match="Metal1"):
        cell.finish()


def test_error_names_the_cell():
    cell = drawing()
    cell.box("NWelldrawing", *inset_box(0.90, "left", STEP))
    with pytest.raises(TemplateError, match="^T: "):
        cell.finish()


# Limits at the VSS edge, which a row of the kit's cells may share

LIMITS = vss_limits()


def gate(cell: Drawing, bottom: float) -> None:
    """A GatPoly line across an Activ box, with the gate's bottom at bottom."""
    cell.box("Activdrawing", 1.0, bottom, 2.0, bottom + 1.0)
    cell.box("GatPolydrawing", 1.4, bottom - 0.18, 1.6, bottom + 1.18)


@pytest.mark.parametrize("layer, limit", [("Activdrawing", LIMITS.activ), ("GatPolydrawing", LIMITS.gatpoly)])
def test_box_on_vss_limit_passes(layer, limit):
    cell = drawing()
    cell.box(layer, 1.0, limit, 2.0, 2.0)
    cell.finish()


@pytest.mark.parametrize("layer, limit", [("Activdrawing", LIMITS.activ), ("GatPolydrawing", LIMITS.gatpoly)])
def test_box_past_vss_limit_is_refused(layer, limit):
    cell = drawing()
    cell.box(layer, 1.0, limit - STEP, 2.0, 2.0)
    with pytest.raises(TemplateError, match=f"{layer}.*VSS edge"):
        cell.finish()


@pytest.mark.parametrize("order", [(0, STEP), (STEP, 0)])
def test_lowest_activ_is_held_to_vss_limit_in_either_order(order):
    cell = drawing()
    for left, step in zip((1.0, 3.0), order):
        cell.box("Activdrawing", left, LIMITS.activ - step, left + 1.0, 2.0)
    with pytest.raises(TemplateError, match="Activdrawing.*VSS edge"):
        cell.finish()


def test_thin_nmos_gate_on_vss_limit_passes():
    cell = drawing()
    gate(cell, LIMITS.nmos_gate)
    cell.finish()


def test_thin_nmos_gate_past_vss_limit_is_refused():
    cell = drawing()
    gate(cell, LIMITS.nmos_gate - STEP)
    with pytest.raises(TemplateError, match="NMOS gate.*VSS edge"):
        cell.finish()


def test_thick_nmos_gate_below_vss_limit_passes():
    cell = drawing()
    gate(cell, LIMITS.nmos_gate - STEP)
    cell.box("ThickGateOxdrawing", 0.5, 0.43, 2.5, 2.5)
    cell.finish()


def test_pmos_gate_below_vss_limit_passes():
    cell = drawing()
    gate(cell, LIMITS.nmos_gate - STEP)
    cell.box("pSDdrawing", 0.5, 0.16, 2.5, 2.5)
    cell.finish()


@pytest.mark.parametrize("bottom", [0.16, LIMITS.psd_merged, LIMITS.psd_apart])
def test_psd_bottom_that_merges_or_stays_apart_passes(bottom):
    cell = drawing()
    cell.box("pSDdrawing", 1.0, bottom, 2.0, 2.0)
    cell.finish()


@pytest.mark.parametrize("bottom", [LIMITS.psd_merged + STEP, LIMITS.psd_apart - STEP])
def test_psd_bottom_between_merging_and_apart_is_refused(bottom):
    cell = drawing()
    cell.box("pSDdrawing", 1.0, bottom, 2.0, 2.0)
    with pytest.raises(TemplateError, match="pSDdrawing.*VSS edge"):
        cell.finish()


@pytest.mark.parametrize("bottoms", [(0.16, 0.30), (0.30, 0.16)])
def test_each_psd_polygon_is_held_to_vss_limits_in_either_order(bottoms):
    cell = drawing()
    for left, bottom in zip((1.0, 3.0), bottoms):
        cell.box("pSDdrawing", left, bottom, left + 0.5, 2.0)
    with pytest.raises(TemplateError, match="pSDdrawing.*VSS edge"):
        cell.finish()


def test_psd_boxes_that_merge_are_judged_as_one_polygon():
    cell = drawing()
    cell.box("pSDdrawing", 1.0, 0.16, 2.0, 1.0)
    cell.box("pSDdrawing", 1.0, 0.30, 2.0, 2.0)
    cell.finish()
