"""The edge insets that Drawing.finish() holds every cell to."""

import pytest

from polsh.drawing import Drawing
from polsh.template import Frame, TemplateError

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
def test_box_may_reach_top_and_bottom_edges(layer, inset):
    cell = drawing()
    cell.box(layer, inset, 0, WIDTH - inset, HEIGHT)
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
