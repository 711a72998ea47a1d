"""The characteriser on stand-in netlists, and its choices of level, window and worst value."""

from pathlib import Path

import pytest

from polsh import characterise, library, liberty, spice
from polsh.characterise import Arc, CharacteriseError, Result

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

TYPICAL = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vddh": 3.3, "vddf": 2.0}}
BUFFER = Arc("LSUP_X1", "A", "X", (), "positive_unate")


def workers(tmp_path) -> characterise.Workers:
    return characterise.Workers(tmp_path, 1)


def test_a_missing_netlist_asks_for_signoff_extract(tmp_path):
    with pytest.raises(CharacteriseError, match="run signoff extract"):
        characterise.netlist_ports(tmp_path / "LSUP_X1.spice", "LSUP_X1")


def test_a_netlist_without_the_cell_is_refused():
    with pytest.raises(CharacteriseError, match="no subcircuit ISOLO_X1"):
        characterise.netlist_ports(CASES / "characterise_follower.spice", "ISOLO_X1")


def test_a_netlist_cut_off_before_its_end_is_refused():
    with pytest.raises(CharacteriseError, match="no .ends"):
        characterise.netlist_ports(CASES / "characterise_unended.spice", "LSUP_X1")


def test_a_whole_run_stops_on_a_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="run signoff extract"):
        characterise.characterise(["LSUP_X1"], [TYPICAL], {"LSUP_X1": tmp_path / "LSUP_X1.spice"}, tmp_path)


def test_a_garbled_netlist_stops_the_leakage_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        characterise.measure_leakage(workers(tmp_path), "LSUP_X1", CASES / "characterise_garbled.spice", TYPICAL,
                                     {"A": True}, "garbled")


def test_an_output_that_never_switches_fails_the_arc(tmp_path):
    with pytest.raises(CharacteriseError, match="does not settle"):
        characterise.measure_arc(workers(tmp_path), BUFFER, CASES / "characterise_stuck.spice", TYPICAL,
                                 0.02, 0.001, "stuck")


def test_a_stuck_output_fails_the_leakage_state(tmp_path):
    with pytest.raises(CharacteriseError, match="where its function gives"):
        characterise.measure_leakage(workers(tmp_path), "LSUP_X1", CASES / "characterise_stuck.spice", TYPICAL,
                                     {"A": True}, "stuck")


def test_a_follower_gives_its_delay_and_charge(tmp_path):
    """An ideal follower crosses half its swing as its input does, and its input holds 2 fF."""
    point = characterise.measure_arc(workers(tmp_path), BUFFER, CASES / "characterise_follower.spice", TYPICAL,
                                     0.06, 0.001, "follower")
    assert abs(point["delay_first"]) < 1e-12 and abs(point["delay_second"]) < 1e-12
    assert point["slew_first"] == pytest.approx(0.06e-9, rel=0.01)
    assert -point["charge_first"] / 1.2 == pytest.approx(2e-15, rel=0.01)
    assert point["charge_second"] / 1.2 == pytest.approx(2e-15, rel=0.01)


def test_held_level_just_inside_and_just_past_its_limit():
    characterise.check_level("case", "X", 0.099 * 3.3, 0.0, 3.3)
    characterise.check_level("case", "X", 3.3 - 0.099 * 3.3, 3.3, 3.3)
    with pytest.raises(CharacteriseError):
        characterise.check_level("case", "X", 0.101 * 3.3, 0.0, 3.3)
    with pytest.raises(CharacteriseError):
        characterise.check_level("case", "X", 3.3 - 0.101 * 3.3, 3.3, 3.3)


def test_settled_just_inside_and_just_past_its_limit():
    assert characterise.settled(0.0199 * 3.3, 0.0, 3.3)
    assert not characterise.settled(0.0201 * 3.3, 0.0, 3.3)
    assert characterise.settled(3.3 * (1 - 0.0199), 3.3, 3.3)
    assert not characterise.settled(3.3 * (1 - 0.0201), 3.3, 3.3)


def test_worst_is_the_largest_in_either_order():
    assert characterise.worst([0.4, 0.7]) == 0.7
    assert characterise.worst([0.7, 0.4]) == 0.7
    with pytest.raises(CharacteriseError):
        characterise.worst([])


def side_state_result(first: float, second: float, reverse: bool) -> Result:
    """Two side states of one arc, each the worse at one table point."""
    result = Result("ISOLO_X1")
    arcs = [(Arc("ISOLO_X1", "A", "X", (("ISO", False),), "positive_unate"), (first, second)),
            (Arc("ISOLO_X1", "A", "X", (("ISO", True),), "positive_unate"), (second, first))]
    if reverse:
        arcs.reverse()
    for arc, (at_origin, elsewhere) in arcs:
        result.arcs[arc] = {(0, 0): {kind: (at_origin, at_origin) for kind in ("delay", "slew", "energy")},
                            (0, 1): {kind: (elsewhere, elsewhere) for kind in ("delay", "slew", "energy")}}
    return result


@pytest.mark.parametrize("reverse", [False, True])
def test_side_states_merge_to_the_slowest_at_each_point(reverse):
    sense, tables = liberty.merged(side_state_result(0.3, 0.5, reverse), "A", "X")
    assert sense == "positive_unate"
    for kind in ("delay", "slew", "energy"):
        assert tables[(kind, 0)] == {(0, 0): 0.5, (0, 1): 0.5}


def test_side_states_of_opposite_sense_are_refused():
    result = side_state_result(0.3, 0.5, False)
    arc = next(iter(result.arcs))
    result.arcs[Arc("ISOLO_X1", "A", "X", (("ISO", True),), "negative_unate")] = result.arcs.pop(
        Arc("ISOLO_X1", "A", "X", (("ISO", True),), "positive_unate"))
    assert arc in result.arcs
    with pytest.raises(liberty.LibertyError, match="negative_unate and positive_unate"):
        liberty.merged(result, "A", "X")


def test_energy_takes_away_leakage_and_the_load_on_the_rising_edge_only():
    """1 pJ per window, 2 nW over 5 ns, 10 fF at 3.3 V."""
    point = {"energy_first": 1e-12, "energy_second": 1e-12, "window_ns": 5.0}
    rising, falling = characterise.internal_energy(point, BUFFER, TYPICAL, 0.01, (2.0, 2.0))
    assert rising == pytest.approx(1 - 2e-9 * 5e-9 * 1e12 - 0.01 * 3.3 ** 2)
    assert falling == pytest.approx(1 - 2e-9 * 5e-9 * 1e12)
    inverting = Arc("LSUP_X1", "A", "X", (), "negative_unate")
    first, second = characterise.internal_energy(point, inverting, TYPICAL, 0.01, (2.0, 2.0))
    assert (first, second) == pytest.approx((falling, rising))


def test_arcs_follow_the_function_of_the_isolation_cell():
    found = {(arc.pin, arc.side, arc.sense) for arc in characterise.arcs("ISOLO_X1")}
    assert found == {("A", (("ISO", False),), "positive_unate"), ("ISO", (("A", True),), "negative_unate")}


def test_corners_come_from_the_included_limits_file():
    found = characterise.corners(ROOT / "signoff" / "polsh.toml", ROOT)
    assert [corner["name"] for corner in found] == ["typ", "slow", "fast"]


def test_a_configuration_without_limits_is_refused(tmp_path):
    configuration = tmp_path / "polsh.toml"
    configuration.write_text("[library]\ncells = [\"LSUP_X1\"]\n")
    with pytest.raises(CharacteriseError, match="includes no limits file"):
        characterise.corners(configuration, tmp_path)


def test_a_corner_without_its_supply_is_refused():
    corner = {**TYPICAL, "params": {}}
    with pytest.raises(library.LibraryError, match="sets no vddh"):
        characterise.levels("LSUP_X1", corner)


def test_a_netlist_with_other_ports_is_refused(tmp_path):
    netlist = tmp_path / "LSUP_X1.spice"
    netlist.write_text((CASES / "characterise_follower.spice").read_text().replace("VDDH VSS\n", "VDDF VSS\n", 1))
    with pytest.raises(CharacteriseError, match="where A X VDD VDDH VSS are declared"):
        characterise.measure_leakage(workers(tmp_path), "LSUP_X1", netlist, TYPICAL, {"A": True}, "ports")


def test_the_level_shifter_ranges_follow_its_pins():
    assert library.level_supply("LSUP_X1", "INPUT") == "VDD"
    assert library.level_supply("LSUP_X1", "OUTPUT") == "VDDH"


def test_inputs_on_two_supplies_give_no_single_range(monkeypatch):
    mixed = library.Model(functions={"X": "A & !ISO"}, levels={"A": "VDD", "ISO": "VSS", "X": "VDD"},
                          power_down="!VDD + VSS")
    monkeypatch.setitem(library.MODELS, "ISOLO_X1", mixed)
    with pytest.raises(library.LibraryError, match="follow 2 supplies"):
        library.level_supply("ISOLO_X1", "INPUT")
