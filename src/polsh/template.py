"""The row template that every POLSH cell is drawn on.

All lengths are in micrometres. doc/template.rst explains each number, and the
layout scripts take them from here only.
"""

from dataclasses import dataclass

DBU = 0.001

SITE_NAME = "polsh_site"
SITE_WIDTH = 0.48
TRACK_PITCH = 0.42
TRACKS = 16
HEIGHT = round(TRACKS * TRACK_PITCH, 3)

RAIL_WIDTH = 0.44

# Reserved Metal3 tracks of an unflipped row, by track number
RESERVED_TRACKS = {4: "VDDH", 6: "VDDF", 8: "V13", 10: "V12", 12: "V23"}
RESERVED_PITCH = 2 * TRACK_PITCH
STRIP_WIDTH = 0.40

# Least distance from every cell edge
NWELL_INSET = 0.90
PSD_INSET = 0.16
THICK_OXIDE_INSET = 0.43

# Least distance from the left and right edges
ACTIV_INSET = 0.12
GATPOLY_INSET = 0.09
METAL1_INSET = 0.11

# NWell ties: Activ, Cont and Metal1, inside the well by NW.e, or NW.e1 under ThickGateOx
TIE_WIDTH = 0.30
TIE_WELL_ENCLOSURE = 0.24
THICK_TIE_WELL_ENCLOSURE = 0.62

# Substrate ties live only in TAP cells
TAP_PITCH = 28.0
LATCHUP_DISTANCE = 20.0
WIDE_CELL = 28.0


class TemplateError(ValueError):
    pass


def track_y(track: int) -> float:
    return round(track * TRACK_PITCH, 3)


def strip_y(net: str) -> float:
    for track, name in RESERVED_TRACKS.items():
        if name == net:
            return track_y(track)
    raise TemplateError(f"{net} has no reserved Metal3 track")


def sites(width: float) -> int:
    """Number of sites in a cell width, which must be a whole number of sites."""
    count = round(width / SITE_WIDTH)
    if count < 1 or abs(count * SITE_WIDTH - width) > DBU / 2:
        raise TemplateError(
            f"cell width {width:.3f} um is not a whole number of {SITE_WIDTH} um sites")
    return count


@dataclass(frozen=True)
class Frame:
    """The outline of one cell on the template."""

    name: str
    width: float

    def __post_init__(self):
        sites(self.width)

    @property
    def height(self) -> float:
        return HEIGHT

    @classmethod
    def of_sites(cls, name: str, count: int) -> "Frame":
        return cls(name, round(count * SITE_WIDTH, 3))
