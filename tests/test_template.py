"""Site arithmetic, reserved tracks and VSS-edge limits of the row template."""

from pathlib import Path

import klayout.db as db
import pytest

from polsh import build, devices
from polsh.rules import RuleError
from polsh.template import Frame, TemplateError, sites, strip_y, vss_limits

ROOT = Path(__file__).resolve().parents[1]
RULES = {"Act_b": 0.21, "Gat_d": 0.07, "Cnt_f": 0.11, "pSD_j": 0.30, "pSD_b": 0.31}


def test_whole_sites_are_counted():
    assert sites(4.8) == 10


def test_one_site_is_accepted():
    assert sites(0.48) == 1


def test_site_and_1nm_is_refused():
    with pytest.raises(TemplateError):
        sites(0.481)


def test_zero_width_is_refused():
    with pytest.raises(TemplateError):
        sites(0.0)


def test_frame_off_the_sites_is_refused():
    with pytest.raises(TemplateError):
        Frame("T", 0.961)


def test_frame_of_sites_has_their_width():
    assert Frame.of_sites("T", 10).width == 4.8


def test_frame_is_6_72_high():
    assert Frame.of_sites("T", 1).height == 6.72


def test_reserved_strips_are_on_the_metal3_grid_at_one_pitch():
    positions = [strip_y(net) for net in ("VDDH", "VDDF", "V13", "V12", "V23")]
    assert positions == [0.96, 1.92, 2.88, 3.84, 4.80]


def test_flipped_row_keeps_the_strips_on_the_grid():
    for net in ("VDDH", "VDDF", "V13", "V12", "V23"):
        flipped = round(6.72 - strip_y(net), 3)
        assert abs(flipped / 0.48 - round(flipped / 0.48)) < 1e-9


def test_net_without_reserved_track_is_refused():
    with pytest.raises(TemplateError, match="VDD "):
        strip_y("VDD")


# VSS-edge limits

@pytest.mark.parametrize("name, value", [
    ("activ", 0.36),        # Act.b 0.21 + kit Activ 0.15
    ("gatpoly", 0.22),      # Gat.d 0.07 + kit Activ 0.15, over Cnt.f 0.11 + kit Cont 0.08
    ("nmos_gate", 0.48),    # pSD.j 0.30 + kit pSD 0.18
    ("psd_merged", 0.18),   # kit pSD 0.18
    ("psd_apart", 0.49),    # pSD.b 0.31 + kit pSD 0.18
])
def test_vss_limit_is_its_rule_sum(name, value):
    assert getattr(vss_limits(), name) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("changed, gatpoly", [({"Gat_d": 0.20}, 0.35), ({"Cnt_f": 0.30}, 0.38)])
def test_gatpoly_limit_takes_the_larger_sum(changed, gatpoly):
    assert vss_limits({**RULES, **changed}).gatpoly == pytest.approx(gatpoly, abs=1e-9)


@pytest.mark.parametrize("missing", sorted(RULES))
def test_vss_limits_without_a_rule_are_refused(missing):
    values = {name: value for name, value in RULES.items() if name != missing}
    with pytest.raises(RuleError, match=missing.replace("_", r"\.")):
        vss_limits(values)


def test_vss_limits_with_a_garbled_rule_are_refused():
    with pytest.raises(RuleError, match=r"pSD\.j"):
        vss_limits({**RULES, "pSD_j": "0.30"})


def layer(layout: db.Layout, name: str) -> db.Region:
    return devices.region(layout, layout.top_cell(), devices.layer_map()[name])


def bottom(region: db.Region) -> float:
    return region.bbox().to_dtype(0.001).bottom


@pytest.mark.parametrize("cell", sorted(build.FAMILIES))
def test_built_cell_keeps_vss_limits(cell, tmp_path):
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    layout = db.Layout()
    layout.read(str(build.build(cell, tmp_path)))
    limits = vss_limits()
    activ, gatpoly, implant = (layer(layout, name) for name in ("Activdrawing", "GatPolydrawing", "pSDdrawing"))
    assert not activ.is_empty() and not implant.is_empty()

    assert bottom(activ) >= limits.activ - 1e-6
    if not gatpoly.is_empty():
        assert bottom(gatpoly) >= limits.gatpoly - 1e-6

    gates = gatpoly & activ
    for name in ("ThickGateOxdrawing", "pSDdrawing", "NWelldrawing"):
        gates -= layer(layout, name)
    if not gates.is_empty():
        assert bottom(gates) >= limits.nmos_gate - 1e-6

    for polygon in implant.each():
        edge = polygon.bbox().to_dtype(0.001).bottom
        assert edge <= limits.psd_merged + 1e-6 or edge >= limits.psd_apart - 1e-6, f"pSD bottom at {edge}"
