"""Site arithmetic and reserved tracks of the row template."""

import pytest

from polsh.template import Frame, TemplateError, sites, strip_y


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
