import shutil
import subprocess
from pathlib import Path

import pytest

from polsh import waves

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """A small ngspice raw file, simulated here so that no waveform is committed."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "study_rc.cir", folder / "rc.cir")
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "rc.raw"


def test_named_traces_read(rc_raw):
    read = waves.read_raw(rc_raw, ["time", "V(out)"])
    assert set(read) == {"time", "v(out)"}
    assert len(read["time"]) == len(read["v(out)"]) > 10
    assert read["v(out)"].max() < 1.0


def test_every_trace_read_without_names(rc_raw):
    assert {"time", "v(in)", "v(out)"} <= set(waves.read_raw(rc_raw))


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_raw(tmp_path / "none.raw")


def test_missing_trace_fails(rc_raw):
    with pytest.raises(waves.WaveError):
        waves.read_raw(rc_raw, ["time", "v(latch)"])


def test_truncated_file_fails(tmp_path, rc_raw):
    whole = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 200])
    with pytest.raises(waves.WaveError):
        waves.read_raw(cut, ["time", "v(out)"])


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nNo. Points: x\n")
    with pytest.raises(waves.WaveError):
        waves.read_raw(garbled)
