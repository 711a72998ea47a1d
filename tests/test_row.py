"""Rows of PCells that share diffusion or are bridged in Metal1."""

from pathlib import Path

import klayout.db as db
import pytest

from polsh import rules
from polsh.drawing import Drawing
from polsh.row import RowError, place_row
from polsh.schematic import read
from polsh.template import DBU, Frame

CASES = Path(__file__).parent / "cases"
CELL = read(CASES / "row_devices.spice", "ROW_DEVICES")
TOLERANCE = 0.001


def drawing() -> Drawing:
    return Drawing(Frame.of_sites("T", 40))


def row_of(*names, **options):
    cell = drawing()
    return cell, place_row(cell, [CELL.device(name) for name in names], 1.0, 1.0, **options)


def near(a: float, b: float) -> bool:
    return abs(a - b) < TOLERANCE


def same_box(a: db.DBox, b: db.DBox) -> bool:
    return all(near(*pair) for pair in zip((a.left, a.bottom, a.right, a.top), (b.left, b.bottom, b.right, b.top)))


def last_strip_left(placed) -> float:
    """Where the last contact strip starts: its Metal1 less the Activ margin that it has on the outer side."""
    metal = placed.contacts[-1]
    return metal.left - (placed.activ.right - metal.right)


def metal1(cell: Drawing) -> db.Region:
    return db.Region(cell.top.begin_shapes_rec(cell.index("Metal1drawing"))).merged()


def gap(left, right) -> db.Region:
    """The space between the facing strips of two neighbours, over their common height."""
    near_strip, far_strip = left.contacts[-1], right.contacts[0]
    box = db.DBox(near_strip.right, max(near_strip.bottom, far_strip.bottom),
                  far_strip.left, min(near_strip.top, far_strip.top))
    return db.Region(box.to_itype(DBU))


# Sharing

def test_equal_fingers_with_a_common_net_share_a_strip():
    _, row = row_of("XLEFT", "XRIGHT")
    first, second = row.placed
    assert len(row.strips) == len(first.contacts) + len(second.contacts) - 1
    assert [strip.net for strip in row.strips] == ["A", "VSS", "B"]


def test_shared_strip_carries_the_common_net():
    _, row = row_of("XLEFT", "XRIGHT")
    first, second = row.placed
    [shared] = row.net("VSS")
    assert same_box(shared.box, first.contacts[-1])
    assert same_box(shared.box, second.contacts[0])


def test_sharing_overlaps_the_activs_by_one_strip():
    _, row = row_of("XLEFT", "XRIGHT")
    first, second = row.placed
    assert near(second.activ.left, last_strip_left(first))


# Apart

def test_no_common_net_keeps_the_activ_spacing():
    _, row = row_of("XLEFT", "XAPART")
    first, second = row.placed
    assert len(row.strips) == len(first.contacts) + len(second.contacts)
    assert near(second.activ.left, first.activ.right + rules.rule("Act.b"))


def test_no_common_net_draws_no_bridge():
    cell, row = row_of("XLEFT", "XAPART")
    assert (metal1(cell) & gap(*row.placed)).is_empty()


def test_unequal_fingers_with_a_common_net_do_not_share():
    _, row = row_of("XLEFT", "XWIDE")
    first, second = row.placed
    assert len(row.strips) == len(first.contacts) + len(second.contacts)
    assert near(second.activ.left, first.activ.right + rules.rule("Act.b"))


def test_unequal_fingers_with_a_common_net_are_bridged():
    cell, row = row_of("XLEFT", "XWIDE")
    first, second = row.placed
    assert [strip.net for strip in row.net("A")] == ["A", "A"]
    assert not gap(first, second).is_empty()
    assert (gap(first, second) - metal1(cell)).is_empty()


# Orientation

@pytest.mark.parametrize("names, nets", [
    (("XUPPER", "XLOWER"), ["F", "M", "H"]),
    (("XLOWER", "XUPPER"), ["H", "M", "F"]),
])
def test_device_is_turned_to_share(names, nets):
    _, row = row_of(*names)
    first, second = row.placed
    assert [strip.net for strip in row.strips] == nets
    assert near(second.activ.left, last_strip_left(first))


def test_strips_of_three_fingers_alternate():
    _, row = row_of("XTHREE")
    assert [strip.net for strip in row.strips] == ["K", "J", "K", "J"]


def test_drain_first_turns_a_device_that_shares_with_nothing():
    _, row = row_of("XTHREE", drain_first=("XTHREE",))
    assert [strip.net for strip in row.strips] == ["J", "K", "J", "K"]


def test_sharing_goes_before_drain_first():
    _, row = row_of("XUPPER", "XLOWER", drain_first=("XUPPER", "XLOWER"))
    assert [strip.net for strip in row.strips] == ["F", "M", "H"]


# Refused rows

def test_mixed_models_are_refused():
    with pytest.raises(RowError, match="sg13_hv_nmos and sg13_lv_nmos"):
        row_of("XLEFT", "XTHIN")


def test_empty_row_is_refused():
    with pytest.raises(RowError, match="at least one device"):
        place_row(drawing(), [], 1.0, 1.0)


# Alignment

def test_top_alignment_puts_every_activ_top_at_y():
    _, row = row_of("XLEFT", "XWIDE", align="top")
    first, second = row.placed
    assert not near(first.activ.height(), second.activ.height())
    assert all(near(placed.activ.top, 1.0) for placed in row.placed)


@pytest.mark.parametrize("names", [("XLEFT", "XWIDE"), ("XWIDE", "XLEFT")])
def test_bottom_of_a_top_aligned_row_is_its_lowest_activ(names):
    cell, row = row_of(*names, align="top")
    activ = db.Region(cell.top.begin_shapes_rec(cell.index("Activdrawing"))).bbox().to_dtype(DBU)
    assert near(row.bottom, activ.bottom)
    assert near(row.bottom, 1.0 - max(placed.activ.height() for placed in row.placed))


def test_unknown_alignment_is_refused():
    with pytest.raises(RowError, match="align"):
        row_of("XLEFT", align="middle")
