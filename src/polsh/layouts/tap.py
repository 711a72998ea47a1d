"""TAP, the substrate tie that every row needs at the template's tap pitch."""

from ..drawing import Drawing
from ..row import substrate_tie
from ..template import Frame

SITES = 3


def draw(schematic) -> Drawing:
    drawing = Drawing(Frame.of_sites("TAP", SITES))
    drawing.outline()
    drawing.rails()
    substrate_tie(drawing, drawing.frame.width / 2)
    return drawing
