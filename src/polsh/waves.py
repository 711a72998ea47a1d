"""ngspice raw files, read with spicelib."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class WaveError(ValueError):
    pass


def read_raw(path: Path, names: list = None) -> dict:
    """The named traces of a transient raw file as real arrays, or every trace where no name is
    given. Trace names are lower case, as ngspice writes them: time, v(net), v(x1.net), i(vsource).
    A missing file or trace, an unreadable file, one with more than one plot, or one with fewer
    points than its header is an error."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"raw file {path} is missing")
    try:
        raw = RawRead(path, traces_to_read=list(names) if names is not None else "*", verbose=False, dialect="ngspice")
        if raw.get_nr_plots() != 1:
            raise WaveError(f"raw file {path} holds {raw.get_nr_plots()} plots, and only the first would be read")
        points = int(raw.get_raw_property("No. Points"))
        available = {name.lower(): name for name in raw.get_trace_names()}
        wanted = [name.lower() for name in names] if names is not None else list(available)
        waves = {}
        for name in wanted:
            if name not in available:
                raise WaveError(f"raw file {path} has no trace {name}")
            waves[name] = np.real(np.asarray(raw.get_trace(available[name]).get_wave(), dtype=complex))
    except WaveError:
        raise
    except Exception as error:
        raise WaveError(f"raw file {path} cannot be read: {error}") from None
    for name, wave in waves.items():
        if len(wave) != points:
            raise WaveError(f"raw file {path} holds {len(wave)} of {points} points of {name}")
    if "time" in waves and points > 1 and np.any(np.diff(waves["time"]) < 0):
        raise WaveError(f"raw file {path} has time running backwards")
    return waves


def trace_names(path: Path) -> set:
    """The lower-case names of the traces in a raw file, read from its header alone."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"raw file {path} is missing")
    try:
        return {name.lower() for name in RawRead(path, traces_to_read=None, verbose=False, dialect="ngspice").get_trace_names()}
    except Exception as error:
        raise WaveError(f"raw file {path} cannot be read: {error}") from None
