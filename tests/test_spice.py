"""Running our decks outside the sign-off, and reading the figures they print."""

import pytest

from polsh import spice

DECK = "title line\nVVDD vdd 0 {vdd}\n.end\n"


def test_header_follows_the_title(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL A\n.ends CELL\n")

    lines = spice.standalone(DECK, "ss", -40, {"vdd": 1.08}, [netlist]).splitlines()

    assert lines[0] == "title line"
    assert lines[1:6] == [".param vdd=1.08", ".temp -40", ".lib cornerMOSlv.lib mos_ss",
                          ".lib cornerMOShv.lib mos_ss", f".include {netlist.resolve()}"]
    assert lines[6] == "VVDD vdd 0 {vdd}"


def test_unknown_process_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.standalone(DECK, "typical", 27, {}, [])


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.standalone(DECK, "tt", 27, {}, [tmp_path / "none.spice"])


def test_missing_pdk_root_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, tmp_path)


def test_figures_are_read():
    output = "vdd_write_high_v    =  9.404281e-01\nvdd_write_v = 9.4045000e-01\nv(x)[0] = 1.0\n"
    assert spice.figures(output, ["vdd_write_v", "vdd_write_high_v"]) == \
        {"vdd_write_v": 0.94045, "vdd_write_high_v": 0.9404281}


@pytest.mark.parametrize("output", [
    "vdd_write_v = failed\n",
    "vdd_write_v = nan\n",
    "vdd_write_v = 0.94\nvdd_write_v = 0.95\n",
    "meas dc vdd_write_v when v(x)=1.65 rise=1 failed!\n",
    "",
])
def test_garbled_or_missing_figure_fails(output):
    with pytest.raises(spice.SimulationError):
        spice.figures(output, ["vdd_write_v"])


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("bad deck\nR1 a 0 1k\n.control\nlet y = nothere + 1\nprint y\nquit\n.endc\n.end\n", tmp_path)


def test_deck_that_runs_gives_its_figure(tmp_path):
    output = spice.run("divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\n"
                       "print half\nquit\n.endc\n.end\n", tmp_path)
    assert spice.figures(output, ["half"])["half"] == pytest.approx(1.0)
