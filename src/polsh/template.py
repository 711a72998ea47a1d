"""The row template that every POLSH cell is drawn on.

All lengths are in micrometres. doc/template.rst explains each number, and the
layout scripts take them from here only.
"""

from dataclasses import dataclass

from .rules import rule

DBU = 0.001

SITE_NAME = "polsh_site"
SITE_WIDTH = 0.48
TRACK_PITCH = 0.42
TRACKS = 16
HEIGHT = round(TRACKS * TRACK_PITCH, 3)

RAIL_WIDTH = 0.44

# Reserved Metal3 tracks of an unflipped row, on the platform's 0.48 um Metal3
# grid. Strips stay under the 0.39 um width at which Metal3 takes 0.24 um
# spacing, so a wire on the next routing track keeps the usual 0.21 um.
METAL3_GRID = 0.48
RESERVED_PITCH = 2 * METAL3_GRID
RESERVED_NETS = ("VDDH", "VDDF", "V13", "V12", "V23")
STRIP_WIDTH = 0.32

# Least distance from every cell edge
NWELL_INSET = 0.90
PSD_INSET = 0.16
THICK_OXIDE_INSET = 0.43

# Least distance from the left and right edges
ACTIV_INSET = 0.12
GATPOLY_INSET = 0.09
METAL1_INSET = 0.11

# How far the kit's standard cells reach past their VSS edge, as measured from
# the kit's GDS by python -m polsh kit
KIT_VSS_REACH = {"Activ": 0.15, "Cont": 0.08, "pSD": 0.18}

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


@dataclass(frozen=True)
class VssLimits:
    """Distances from the VSS edge that keep a cell legal beside a row of the kit's cells."""

    activ: float
    gatpoly: float
    nmos_gate: float
    psd_merged: float
    psd_apart: float


def vss_limits(values: dict = None) -> VssLimits:
    """The VSS-edge limits, from the kit's reach and the rules of its table (or of values).

    A pSD bottom must lie at most psd_merged inside the edge, where it merges with the kit's
    pSD, or at least psd_apart inside. The other three are least distances, and nmos_gate
    holds for thin-oxide NMOS gates only.
    """
    def sum_of(name: str, layer: str) -> float:
        return round(rule(name, values) + KIT_VSS_REACH[layer], 3)

    return VssLimits(activ=sum_of("Act.b", "Activ"),
                     gatpoly=max(sum_of("Gat.d", "Activ"), sum_of("Cnt.f", "Cont")),
                     nmos_gate=sum_of("pSD.j", "pSD"),
                     psd_merged=KIT_VSS_REACH["pSD"],
                     psd_apart=sum_of("pSD.b", "pSD"))


def strip_y(net: str) -> float:
    """Centre of a net's reserved Metal3 track in an unflipped row."""
    if net not in RESERVED_NETS:
        raise TemplateError(f"{net} has no reserved Metal3 track")
    return round((RESERVED_NETS.index(net) + 1) * RESERVED_PITCH, 3)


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
