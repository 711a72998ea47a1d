"""Runs our bench decks in ngspice outside the sign-off, for studies and tests.

A bench deck in benches/ leaves the models, temperature, parameters and cell
netlists to whoever runs it. Here they are put in after the title line, so the
deck runs on its own at one point, in its own folder and on one thread.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"
CORNER_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root) / PDK


def header(process: str, temp: float, params: dict, includes) -> list:
    if process not in PROCESSES:
        raise SimulationError(f"no model corner {process}")
    lines = [f".param {name}={value}" for name, value in params.items()]
    lines.append(f".temp {temp}")
    lines += [f".lib {library} mos_{process}" for library in CORNER_LIBRARIES]
    for path in includes:
        path = Path(path).resolve()
        if not path.is_file():
            raise SimulationError(f"no netlist {path}")
        lines.append(f".include {path}")
    return lines


def standalone(deck: str, process: str, temp: float, params: dict, includes) -> str:
    """The deck with the point's parameters, models and netlists after its title."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, *header(process, temp, params, includes), body])


def run(deck: str, folder, timeout: float = 120, name: str = "bench") -> str:
    """Runs a deck in batch mode as NAME.sp and returns what ngspice printed, which is kept in NAME.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}")
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"ngspice reported {errors[0].strip()!r} in {folder}")
    return output


def figures(output: str, names) -> dict:
    """The named figures from lines of the form 'name = number'; each must be there once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, text = match.groups()
            if name in found:
                raise SimulationError(f"{name} is printed more than once")
            try:
                value = float(text)
            except ValueError as error:
                raise SimulationError(f"{name} = {text} is no number") from error
            if not math.isfinite(value):
                raise SimulationError(f"{name} = {text} is no finite number")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the output")
    return found
