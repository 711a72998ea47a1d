"""Pin access at every Metal2 track offset, judged on written records and on OpenROAD runs."""

import contextlib
import io
import os
import re
from pathlib import Path

import pytest

from polsh import pin_access
from polsh.pin_access import CLASH, NO_EXIT, AccessError, Result, check, library, missed_pins, parse, report

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

# One cell at x = 0.48 um with tracks every 0.42 um from 0.42 um. Pin A runs on Metal1 from 0.60 to
# 1.60 um with an access point at x, and pin B from 1.80 to 2.30 um, higher up, with one on 2.10 um.
RECORDS = """units 1000
site polsh_site 480 6720
rule Metal2 200 210
landing 145
grid Metal2 420 10 420
instance cell0 PA N 480 0 2400 6720
pin cell0 A SIGNAL
shape cell0 A Metal1 600 3230 1600 3490 0
pin cell0 B SIGNAL
shape cell0 B Metal1 1800 5000 2300 5260 0
pin cell0 VSS GROUND
shape cell0 VSS Metal1 480 -220 2400 220 0
{extra}
access cell0 A Metal1 {x} 3360 1
access cell0 B Metal1 2100 5130 1
end
"""


def records(extra: str = "", x: int = 840) -> str:
    return "\n".join(line for line in RECORDS.format(extra=extra, x=x).splitlines() if line) + "\n"


def judged(extra: str = "", x: int = 840) -> dict:
    run = parse(records(extra, x))
    return missed_pins(run, run.placements["cell0"])


def reached(extra: str = "", x: int = 840) -> bool:
    return "A" not in judged(extra, x)


# On track

def test_access_on_a_track_with_free_metal2_is_reached():
    assert judged() == {}


def test_access_between_tracks_is_not_reached():
    assert judged(x=850) == {"A": NO_EXIT}


def test_access_without_a_via_upwards_is_not_reached():
    assert judged(extra="access cell0 A Metal1 1260 3360 0", x=850) == {"A": NO_EXIT}


def test_access_past_the_last_track_is_not_reached():
    assert not reached(extra="shape cell0 A Metal1 4600 3230 4800 3490 0", x=4620)
    assert reached(extra="shape cell0 A Metal1 4100 3230 4300 3490 0", x=4200)


def test_offset_is_the_distance_from_the_track_before_the_cell():
    run = parse(records())
    assert run.offset(run.placements["cell0"]) == 60


# Free Metal2 path, with a 0.20 um wire on x = 0.84 um

@pytest.mark.parametrize("left, free", [(1150, True), (1145, False)])
def test_metal2_beside_the_track_fences_it_only_inside_the_spacing(left, free):
    assert reached(f"obstruction cell0 Metal2 {left} 0 {left + 200} 6720 210") is free


@pytest.mark.parametrize("right, free", [(530, True), (535, False)])
def test_metal2_left_of_the_track_fences_it_only_inside_the_spacing(right, free):
    assert reached(f"obstruction cell0 Metal2 {right - 200} 0 {right} 6720 210") is free


@pytest.mark.parametrize("left, free", [(1180, True), (1175, False)])
def test_wide_metal2_fences_at_its_own_spacing(left, free):
    assert reached(f"obstruction cell0 Metal2 {left} 0 {left + 420} 6720 240") is free


@pytest.mark.parametrize("fences, free", [
    (["obstruction cell0 Metal2 600 5000 1100 5200 210"], True),
    (["obstruction cell0 Metal2 600 1000 1100 1200 210"], True),
    (["obstruction cell0 Metal2 600 5000 1100 5200 210", "obstruction cell0 Metal2 600 1000 1100 1200 210"], False),
    (["obstruction cell0 Metal2 600 1000 1100 1200 210", "obstruction cell0 Metal2 600 5000 1100 5200 210"], False),
])
def test_one_free_direction_is_enough(fences, free):
    assert reached("\n".join(fences)) is free


def test_metal2_of_another_pin_fences_the_track():
    fences = ["shape cell0 B Metal2 600 5000 1100 5200 210", "shape cell0 B Metal2 600 1000 1100 1200 210"]
    assert not reached("\n".join(fences))


def test_metal2_of_the_same_pin_does_not_fence_it():
    fences = ["shape cell0 A Metal2 600 5000 1100 5200 210", "shape cell0 A Metal2 600 1000 1100 1200 210"]
    assert reached("\n".join(fences))


def test_other_layers_do_not_fence_the_track():
    fences = ["obstruction cell0 Metal1 600 5000 1100 5200 210", "obstruction cell0 Metal3 600 1000 1100 1200 210"]
    assert reached("\n".join(fences))


# Pins that need the same track. A is fenced below, so it must leave upwards on 0.84 um.

BELOW = "obstruction cell0 Metal2 600 1000 1100 1200 210"


def test_a_via_of_another_pin_on_the_track_blocks_it():
    found = judged("\n".join([BELOW, "shape cell0 B Metal1 600 5000 1100 5260 0", "access cell0 B Metal1 840 5130 1"]))
    assert found == {}
    only = records(BELOW).replace("access cell0 B Metal1 2100 5130 1", "access cell0 B Metal1 840 5130 1")
    only = only.replace("shape cell0 B Metal1 1800 5000 2300 5260 0", "shape cell0 B Metal1 600 5000 1100 5260 0")
    run = parse(only)
    assert missed_pins(run, run.placements["cell0"]) == {"A": CLASH, "B": CLASH}


@pytest.mark.parametrize("second, clash", [(1260, True), (1290, True), (1295, False)])
def test_pins_need_the_least_spacing_between_their_exits(second, clash):
    """B's landing reaches 0.145 um either side of its access point and A's wire 0.10 um, so with
    0.21 um between them B must lie at least 0.455 um right of A's track at 0.84 um."""
    text = records(BELOW).replace("access cell0 B Metal1 2100 5130 1", f"access cell0 B Metal1 {second} 5130 1")
    text = text.replace("shape cell0 B Metal1 1800 5000 2300 5260 0", "shape cell0 B Metal1 600 5000 1600 5260 0")
    text = text.replace("grid Metal2 420 10 420", "grid Metal2 420 10 420\ngrid Metal2 1290 1 420\ngrid Metal2 1295 1 420")
    run = parse(text)
    assert (missed_pins(run, run.placements["cell0"]) != {}) is clash


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_pins_are_judged_together_in_either_order(order):
    """A has one exit on 0.84 um, B one on 0.84 um and one on 2.10 um, so only B on 2.10 um works."""
    lines = records(BELOW).splitlines()
    accesses = {"A": "access cell0 A Metal1 840 3360 1",
                "B": "access cell0 B Metal1 840 5130 1\naccess cell0 B Metal1 2100 5130 1"}
    lines = [line for line in lines if not line.startswith("access")]
    lines[-1:-1] = [accesses[pin] for pin in order]
    text = "\n".join(lines).replace("shape cell0 B Metal1 1800 5000 2300 5260 0", "shape cell0 B Metal1 600 5000 2300 5260 0")
    run = parse(text + "\n")
    assert missed_pins(run, run.placements["cell0"]) == {}


def test_pin_without_shapes_is_refused():
    text = records().replace("shape cell0 B Metal1 1800 5000 2300 5260 0\n", "").replace("access cell0 B Metal1 2100 5130 1\n", "")
    run = parse(text)
    with pytest.raises(AccessError, match="B has no shapes"):
        missed_pins(run, run.placements["cell0"])


# Records that cannot be read

@pytest.mark.parametrize("change", [
    ("units 1000", "units thousand"),
    ("rule Metal2 200 210", "rule Metal2 200"),
    ("pin cell0 A SIGNAL", "pin cell0 A SIGNAL extra"),
    ("grid Metal2 420 10 420", "tracks Metal2 420 10 420"),
    ("end\n", ""),
    ("end\n", "end\nend\n"),
    ("access cell0 A", "access cell9 A"),
    ("shape cell0 A Metal1 600", "shape cell0 C Metal1 600"),
    ("site polsh_site 480 6720\n", ""),
    ("landing 145\n", ""),
    ("shape cell0 A Metal1 600 3230 1600 3490 0", "shape cell0 A Metal1 600 3230 1600 3490"),
    ("grid Metal2 420 10 420", "grid Metal2 420 10 420\ngrid Metal2 0 10 480"),
])
def test_garbled_records_are_refused(change):
    text = records().replace(*change)
    with pytest.raises(AccessError):
        parse(text)


def test_access_point_off_its_pin_is_refused():
    with pytest.raises(AccessError, match="off the pin"):
        judged(x=1680)


# The report

OFFSETS = [0, 60, 120, 180, 240, 300, 360]


def columns(text: str) -> list[tuple[int, int]]:
    """Start and width of each column of the report's table, from its first rule line."""
    rule = next(line for line in text.splitlines() if re.fullmatch(r"=+(  =+)+", line))
    return [(match.start(), len(match.group())) for match in re.finditer("=+", rule)]


@pytest.mark.parametrize("names", [
    [("LSUP_X1", "A"), ("B", "ENABLE_LONG")],
    [("B", "ENABLE_LONG"), ("LSUP_X1", "A")],
])
def test_every_rule_is_as_wide_as_its_widest_cell(names):
    """Header and body cells are the widest of their column in turn, in either order of the rows."""
    result = Result(1000, OFFSETS)
    for cell, pin in names:
        result.reach[(cell, pin)] = {orientation: set(OFFSETS) for orientation in ("N", "FN", "FS", "S")}
    result.reach[("B", "ENABLE_LONG")]["FS"] = {0, 60}
    result.missed[("B", "ENABLE_LONG", "FS", NO_EXIT)] = {120, 180, 240, 300, 360}
    text = report(result, [], [])

    spans = columns(text)
    table = [line for line in text.splitlines() if re.match(r"cell |LSUP_X1 |B ", line)]
    assert len(table) == 3
    for line in table:
        for index, (start, width) in enumerate(spans):
            end = spans[index + 1][0] if index + 1 < len(spans) else len(line)
            assert len(line[start:end].rstrip()) <= width, (line, index)
    assert [width for _, width in spans] == [7, 11, 6, 6, 6, 6, 27]


def moved(text: str, shift: int) -> str:
    """The records with each instance's outline moved right by whole sites, which sets its offset."""
    def move(match):
        left, right = int(match.group(2)) + 480 * shift, int(match.group(4)) + 480 * shift
        return f"{match.group(1)} {left} {match.group(3)} {right} {match.group(5)}"
    return re.sub(r"^(instance \S+ \S+ \S+) (\d+) (\d+) (\d+) (\d+)$", move, text, flags=re.MULTILINE)


def test_only_cells_without_a_signal_pin_are_named_so(tmp_path, monkeypatch):
    """A cell with a signal pin and a cell with supply pins only, judged from written records."""
    text = records().replace("instance cell0 PA N 480 0 2400 6720",
                             "instance cell0 PA N 480 0 2400 6720\ninstance cell1 RAILS N 480 13440 2400 20160")
    text = text.replace("end\n", "pin cell1 VSS GROUND\nshape cell1 VSS Metal1 480 13220 2400 13660 0\nend\n")
    monkeypatch.setattr(pin_access, "platform_files", lambda: (tmp_path / "tech.lef", tmp_path / "tracks.tcl"))
    monkeypatch.setattr(pin_access, "place", lambda cells, lefs, orientation, shift, *rest: parse(moved(text, shift)))
    result = check(["PA", "RAILS"], [], tmp_path)
    assert result.unpinned == ["RAILS"]
    assert "RAILS has no signal pin." in report(result, [], [])
    assert "PA has no signal pin." not in report(result, [], [])


def test_runs_on_different_metal2_tracks_stop_the_check(tmp_path, monkeypatch):
    """The first run's tracks start at 0.42 um and every later run's at 0.48 um."""
    shifted = records().replace("grid Metal2 420 10 420", "grid Metal2 480 10 420")
    monkeypatch.setattr(pin_access, "platform_files", lambda: (tmp_path / "tech.lef", tmp_path / "tracks.tcl"))
    monkeypatch.setattr(pin_access, "place", lambda cells, lefs, orientation, shift, *rest:
                        parse(moved(shifted if shift or orientation != "N" else records(), shift)))
    with pytest.raises(AccessError, match="Metal2 tracks differ between runs"):
        check(["PA"], [], tmp_path, workers=1)


# Inputs and tools

def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(AccessError, match="no LEF file .*absent.lef"):
        check(["PA_OPEN"], [ROOT / "lef/polsh_site.lef", tmp_path / "absent.lef"], tmp_path)


def test_missing_flow_is_refused(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(AccessError, match="FLOW_HOME"):
        check(["PA_OPEN"], [ROOT / "lef/polsh_site.lef", CASES / "pin_access_open.lef"], tmp_path)


def test_missing_openroad_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AccessError, match="openroad is not on PATH"):
        check(["PA_OPEN"], [ROOT / "lef/polsh_site.lef", CASES / "pin_access_open.lef"], tmp_path)


def test_library_lists_shared_lef_before_the_cells():
    cells, lefs = library(ROOT / "signoff/polsh.toml")
    assert lefs[0] == "lef/polsh_site.lef"
    assert lefs[1:] == [f"lef/{cell}.lef" for cell in cells]


# OpenROAD runs, which fail where OpenROAD is missing

@pytest.mark.parametrize("cell, lef, message", [
    ("PA_GARBLED", "pin_access_garbled.lef", "LEFPARS"),
    ("PA_VIA", "pin_access_obstruction_via.lef", "VIA statement among its obstructions"),
    ("PA_NO_SITE", "pin_access_no_site.lef", "PA_NO_SITE has no known site"),
    ("PA_UNKNOWN_SITE", "pin_access_unknown_site.lef", "PA_UNKNOWN_SITE has no known site"),
    ("PA_NO_ACCESS", "pin_access_no_access.lef", "No access point for PA_NO_ACCESS/A"),
])
def test_unusable_cell_stops_the_check(tmp_path, cell, lef, message):
    with pytest.raises(AccessError, match=message):
        check([cell], [ROOT / "lef/polsh_site.lef", CASES / lef], tmp_path)


def test_cell_defined_twice_stops_the_check(tmp_path):
    lefs = [ROOT / "lef/polsh_site.lef", CASES / "pin_access_open.lef", CASES / "pin_access_duplicate.lef"]
    with pytest.raises(AccessError, match="PA_OPEN is defined in more than one LEF file"):
        check(["PA_OPEN"], lefs, tmp_path)


@pytest.fixture(scope="module")
def library_run(tmp_path_factory):
    """The cases of pin_access_library.toml, placed together in one set of runs."""
    report = tmp_path_factory.mktemp("pin_access") / "pin_access.rst"
    folder = Path.cwd()
    os.chdir(ROOT)
    try:
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = pin_access.main(CASES / "pin_access_library.toml", report)
    finally:
        os.chdir(folder)
    text = report.read_text()
    rows = {tuple(fields[:2]): fields[2:] for fields in (re.split(r"\s{2,}", line) for line in text.splitlines())
            if fields[0].startswith(("PA_", "LSUP_X1"))}
    return status, output.getvalue(), rows, text


ALL = "0.00 0.06 0.12 0.18 0.24 0.30 0.36"


def test_library_with_a_miss_fails(library_run):
    status, printed, *_ = library_run
    assert status == 1
    assert "PA_OPEN" not in printed


def test_pin_longer_than_the_pitch_reaches_every_offset(library_run):
    assert library_run[2][("PA_OPEN", "A")] == [*["7 of 7"] * 4, "none"]


def test_pin_that_misses_one_offset_fails_there(library_run):
    """PA_SIX spans 0.45 to 0.81 um, so with tracks every 0.42 um the N and FS placements miss the
    offset 0.00 (tracks at 0.42 and 0.84 um), and the mirrored FN and S ones miss 0.18 (pin at
    1.11 to 1.47 um, tracks at 1.08 and 1.50 um)."""
    _, printed, rows, _ = library_run
    assert rows[("PA_SIX", "A")] == [*["6 of 7"] * 4, "N 0.00, FN 0.18, FS 0.00, S 0.18"]
    assert f"PA_SIX A: {NO_EXIT} at N, offsets 0.00 um" in printed
    assert f"PA_SIX A: {NO_EXIT} at FN, offsets 0.18 um" in printed


def test_pin_fenced_by_cell_metal2_fails_everywhere(library_run):
    _, printed, rows, _ = library_run
    assert rows[("PA_FENCED", "A")][:4] == ["0 of 7"] * 4
    assert f"PA_FENCED A: {NO_EXIT} at S, offsets {ALL} um" in printed


def test_pins_that_need_one_track_fail_together(library_run):
    _, printed, rows, _ = library_run
    assert rows[("PA_CLASH", "A")][:4] == rows[("PA_CLASH", "B")][:4] == ["0 of 7"] * 4
    assert f"PA_CLASH B: {CLASH} at N, offsets {ALL} um" in printed


def test_channel_between_wide_metal2_takes_its_wider_spacing(library_run):
    """The channels are 0.66 um wide. A 0.20 um wire needs 0.62 um with the least spacing but 0.68 um
    beside Metal2 wider than 0.39 um, so no channel holds one."""
    assert library_run[2][("PA_WIDE_METAL2", "A")][:4] == ["0 of 7"] * 4


def test_planar_access_alone_fails(library_run):
    assert library_run[2][("PA_PLANAR", "A")][:4] == ["0 of 7"] * 4


def test_only_the_cell_with_supply_pins_alone_has_no_signal_pin(library_run):
    text = library_run[3]
    assert [line for line in text.splitlines() if line.endswith("has no signal pin.")] == ["PA_RAILS has no signal pin."]
    assert library_run[2][("LSUP_X1", "A")] == [*["7 of 7"] * 4, "none"]


@pytest.mark.xfail(strict=True, reason="OpenROAD offers access points only on the fenced bar at most offsets, "
                   "and the check judges only those")
def test_pin_of_two_bars_leaves_from_the_free_one(library_run):
    assert library_run[2][("PA_TWO_BARS", "A")] == [*["7 of 7"] * 4, "none"]
