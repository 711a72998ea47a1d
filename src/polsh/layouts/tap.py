"""TAP, the substrate tie that every row needs at the template's tap pitch."""

from .. import devices
from ..drawing import Drawing
from ..template import Frame

SITES = 3

# ptap1 at its default size, 0.78 um square; its pSD reaches 0.03 um past the
# Activ, so a bottom of 0.19 um puts the pSD on the template's inset
TIE_SIZE = 0.78
TIE_BOTTOM = 0.19


def draw(schematic) -> Drawing:
    drawing = Drawing(Frame.of_sites("TAP", SITES))
    drawing.outline()
    drawing.rails()

    # ptap1 centred and strapped down to VSS
    x = (drawing.frame.width - TIE_SIZE) / 2
    activ = devices.substrate_tie(drawing.layout, drawing.top, x, TIE_BOTTOM)
    drawing.metal(1, activ.left + 0.14, 0, activ.right - 0.14, activ.top - 0.09)
    return drawing
