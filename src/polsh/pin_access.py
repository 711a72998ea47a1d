"""Pin access of the row cells at every offset of the platform's Metal2 tracks.

Each row cell is placed at every offset that its site meets against the Metal2 tracks of
the ihp-sg13g2 platform's own track script, in all four row orientations, and OpenROAD's
pin_access finds the access points of its pins. An offset counts as reached when each
signal pin has an access point on a Metal2 track from which a Metal2 wire runs to the
cell's top or bottom edge, clear of the cell's own Metal2 of other nets, its obstructions
and the via landings and wires of the cell's other signal pins.
"""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

PLATFORM = "ihp-sg13g2"
ORIENTATIONS = ("N", "FN", "FS", "S")
SCRIPT = Path(__file__).parent / "openroad" / "access_points.py"
RUN_SECONDS = 300
SUPPLY_USES = ("POWER", "GROUND")


class AccessError(RuntimeError):
    pass


@dataclass(frozen=True)
class Box:
    layer: str
    left: int
    bottom: int
    right: int
    top: int
    spacing: int = 0

    def apart(self, other: "Box", spacing: int) -> bool:
        return (other.left - self.right >= spacing or self.left - other.right >= spacing
                or other.bottom - self.top >= spacing or self.bottom - other.top >= spacing)


@dataclass(frozen=True)
class Exit:
    """A via landing on a Metal2 track and the wire from it to a cell edge."""
    landing: Box
    wire: Box


@dataclass
class Placement:
    cell: str
    orientation: str
    box: Box
    uses: dict = field(default_factory=dict)
    shapes: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)
    access: dict = field(default_factory=dict)

    def signal_pins(self):
        return [pin for pin, use in self.uses.items() if use not in SUPPLY_USES]


@dataclass
class Run:
    units: int = 0
    site_width: int = 0
    metal2_width: int = 0
    metal2_spacing: int = 0
    landing: int = 0
    tracks: list = field(default_factory=list)
    placements: dict = field(default_factory=dict)

    def on_track(self, x: int) -> bool:
        return any(origin <= x < origin + count * step and (x - origin) % step == 0
                   for origin, count, step in self.tracks)

    def offset(self, placement: Placement) -> int:
        """How far the cell's left edge lies right of the Metal2 track before it."""
        origin, _, step = self.tracks[0]
        return (placement.box.left - origin) % step


FIELDS = {
    "units": (int,),
    "site": (str, int, int),
    "rule": (str, int, int),
    "grid": (str, int, int, int),
    "instance": (str, str, str, int, int, int, int),
    "pin": (str, str, str),
    "landing": (int,),
    "shape": (str, str, str, int, int, int, int, int),
    "obstruction": (str, str, int, int, int, int, int),
    "access": (str, str, str, int, int, int),
    "end": (),
}


def parse(text: str, source: str = "records") -> Run:
    """Reads the records that access_points.py writes; any line it cannot read is an error."""
    run = Run()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if ended or not words or words[0] not in FIELDS or len(words) != len(FIELDS[words[0]]) + 1:
            raise AccessError(f"{source}:{number}: cannot read {line!r}")
        try:
            values = [convert(word) for convert, word in zip(FIELDS[words[0]], words[1:])]
        except ValueError:
            raise AccessError(f"{source}:{number}: cannot read {line!r}") from None
        kind = words[0]

        if kind == "units":
            run.units = values[0]
        elif kind == "site":
            run.site_width = values[1]
        elif kind == "rule":
            run.metal2_width, run.metal2_spacing = values[1:]
        elif kind == "landing":
            run.landing = values[0]
        elif kind == "grid":
            run.tracks.append(tuple(values[1:]))
        elif kind == "instance":
            name, cell, orientation = values[:3]
            run.placements[name] = Placement(cell, orientation, Box("", *values[3:]))
        elif kind == "end":
            ended = True
        else:
            placement = run.placements.get(values[0])
            if placement is None:
                raise AccessError(f"{source}:{number}: {values[0]} was not placed")
            if kind == "pin":
                placement.uses[values[1]] = values[2]
                placement.shapes[values[1]] = []
                placement.access[values[1]] = []
            elif kind == "obstruction":
                placement.obstructions.append(Box(*values[1:]))
            elif values[1] not in placement.uses:
                raise AccessError(f"{source}:{number}: {values[0]} has no pin {values[1]}")
            elif kind == "shape":
                placement.shapes[values[1]].append(Box(*values[2:]))
            else:
                placement.access[values[1]].append((values[2], values[3], values[4], bool(values[5])))

    if not ended:
        raise AccessError(f"{source}: cut short, no end record")
    if not (run.units and run.site_width and run.metal2_width and run.metal2_spacing and run.landing):
        raise AccessError(f"{source}: units, site, Metal2 rule or via landing missing")
    if len({step for _, _, step in run.tracks}) != 1:
        raise AccessError(f"{source}: expected one Metal2 track pitch, found {run.tracks}")
    return run


def inside(box: Box, layer: str, x: int, y: int) -> bool:
    return box.layer == layer and box.left <= x <= box.right and box.bottom <= y <= box.top


def exits(run: Run, placement: Placement, pin: str) -> list[Exit]:
    """Every way the pin leaves on Metal2 from an on-track access point, past the cell's own Metal2."""
    shapes = placement.shapes[pin]
    if not shapes:
        raise AccessError(f"{placement.cell} {pin} has no shapes")
    fences = [box for other, boxes in placement.shapes.items() if other != pin for box in boxes]
    fences = [box for box in fences + placement.obstructions if box.layer == "Metal2"]
    half = run.metal2_width // 2
    found = []
    for layer, x, y, upward in placement.access[pin]:
        if not any(inside(box, layer, x, y) for box in shapes):
            raise AccessError(f"{placement.cell} {pin}: access point {x} {y} on {layer} lies off the pin")
        if not (upward and run.on_track(x)):
            continue
        landing = Box("Metal2", x - run.landing, y - run.landing, x + run.landing, y + run.landing)
        for edge in (placement.box.top, placement.box.bottom):
            wire = Box("Metal2", x - half, min(y, edge), x + half, max(y, edge))
            if all(wire.apart(fence, fence.spacing) for fence in fences):
                found.append(Exit(landing, wire))
    return found


def clear(first: Exit, second: Exit, spacing: int) -> bool:
    return all(one.apart(other, spacing) for one in (first.landing, first.wire)
               for other in (second.landing, second.wire))


def together(choices: list[list[Exit]], spacing: int, taken: tuple = ()) -> bool:
    """Whether every pin can take one of its exits with no two exits too close."""
    if len(taken) == len(choices):
        return True
    return any(together(choices, spacing, (*taken, exit)) for exit in choices[len(taken)]
               if all(clear(exit, other, spacing) for other in taken))


NO_EXIT = "no on-track access with a free Metal2 path"
CLASH = "its Metal2 exits clash with those of the other pins"


def missed_pins(run: Run, placement: Placement) -> dict[str, str]:
    """Why each signal pin that cannot be reached at this placement is missed."""
    choices = {pin: exits(run, placement, pin) for pin in placement.signal_pins()}
    missed = {pin: NO_EXIT for pin, found in choices.items() if not found}
    if not together(sorted((found for found in choices.values() if found), key=len), run.metal2_spacing):
        missed.update({pin: CLASH for pin, found in choices.items() if found})
    return missed


@dataclass
class Result:
    """Offsets, in database units, that each signal pin reaches in each orientation, and why it misses others."""
    units: int
    offsets: list
    reach: dict = field(default_factory=dict)
    missed: dict = field(default_factory=dict)
    unpinned: list = field(default_factory=list)

    def misses(self):
        for cell, pin in self.reach:
            for orientation in ORIENTATIONS:
                for (missed_cell, missed_pin, missed_orientation, reason), offsets in self.missed.items():
                    if (missed_cell, missed_pin, missed_orientation) == (cell, pin, orientation):
                        yield cell, pin, orientation, sorted(offsets), reason

    def microns(self, offset: int) -> str:
        return f"{offset / self.units:.2f}"


def platform_files() -> tuple[Path, Path]:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise AccessError("FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts")
    platform = Path(flow) / "platforms" / PLATFORM
    files = platform / "lef" / "sg13g2_tech.lef", platform / "make_tracks.tcl"
    for path in files:
        if not path.is_file():
            raise AccessError(f"no {path}")
    return files


def place(cells, lefs, orientation: str, shift: int, folder: Path, tracks: Path) -> Run:
    """One OpenROAD run in its own folder, with every cell once at one orientation and shift."""
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "records.txt"
    records.unlink(missing_ok=True)
    environment = dict(os.environ, POLSH_LEF=os.pathsep.join(str(Path(path).resolve()) for path in lefs),
                       POLSH_CELLS=" ".join(cells), POLSH_ORIENTATION=orientation, POLSH_SHIFT=str(shift),
                       POLSH_TRACKS=str(tracks.resolve()), POLSH_RECORDS=str(records.resolve()))
    command = ["openroad", "-python", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    try:
        with open(folder / "openroad.log", "w") as log:
            finished = subprocess.run(command, cwd=folder, env=environment, stdout=log,
                                      stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise AccessError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AccessError(f"openroad took over {RUN_SECONDS} s in {folder}") from None
    if finished.returncode != 0:
        lines = (folder / "openroad.log").read_text(errors="replace").splitlines()
        errors = [line for line in lines if re.search(r"ERROR|Error|Signal \d+ received", line)] or lines[-5:]
        raise AccessError(f"openroad failed in {folder}:\n" + "\n".join(errors))
    if not records.is_file():
        raise AccessError(f"openroad wrote no records in {folder}")
    return parse(records.read_text(), str(records))


def check(cells, lefs, folder: Path, workers: int = None) -> Result:
    for path in lefs:
        if not Path(path).is_file():
            raise AccessError(f"no LEF file {path}")
    technology, tracks = platform_files()
    lefs = [technology, *lefs]
    workers = workers or len(os.sched_getaffinity(0))

    # The first run tells the site and the track pitch, and so how many offsets there are
    first = place(cells, lefs, ORIENTATIONS[0], 0, folder / f"{ORIENTATIONS[0]}_0", tracks)
    step = first.tracks[0][2]
    count = step // math.gcd(first.site_width, step)
    jobs = [(orientation, shift) for orientation in ORIENTATIONS for shift in range(count)][1:]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [first, *pool.map(lambda job: place(cells, lefs, *job, folder / f"{job[0]}_{job[1]}", tracks), jobs)]

    for run in runs:
        if [(origin, pitch) for origin, _, pitch in run.tracks] != [(origin, pitch) for origin, _, pitch in first.tracks]:
            raise AccessError(f"Metal2 tracks differ between runs: {run.tracks} and {first.tracks}")
    offsets = sorted({run.offset(placement) for run in runs for placement in run.placements.values()})
    if len(offsets) != count:
        raise AccessError(f"cells were placed at {len(offsets)} offsets, not {count}")

    result = Result(first.units, offsets)
    for orientation in ORIENTATIONS:
        for run in runs:
            for placement in run.placements.values():
                if placement.orientation != orientation:
                    continue
                if not placement.signal_pins() and placement.cell not in result.unpinned:
                    result.unpinned.append(placement.cell)
                missed = missed_pins(run, placement)
                for pin in placement.signal_pins():
                    reach = result.reach.setdefault((placement.cell, pin), {}).setdefault(orientation, set())
                    if pin in missed:
                        result.missed.setdefault((placement.cell, pin, orientation, missed[pin]), set()).add(
                            run.offset(placement))
                    else:
                        reach.add(run.offset(placement))
    return result


def report(result: Result, cells, lefs) -> str:
    names = ", ".join(str(path) for path in lefs)
    offsets = " ".join(result.microns(offset) for offset in result.offsets)
    lines = [
        "Pin access",
        "==========",
        "",
        f"Generated by ``python -m polsh pin-access`` from {names}. Do not edit.",
        "",
        f"Each row cell was placed at the {len(result.offsets)} offsets of its site against the Metal2 tracks "
        f"of the {PLATFORM} platform's make_tracks.tcl, in each of the four row orientations, and "
        "OpenROAD's pin_access found the access points of every signal pin. "
        "An offset counts as reached when every signal pin of the cell has an access point on a Metal2 "
        "track from which a Metal2 wire of the least width runs to the cell's top or bottom edge, at the "
        "spacing that the tech LEF asks from the cell's Metal2 of other nets and from its obstructions, "
        "and no two pins' via landings and wires come closer than the least spacing. "
        f"The offsets are the distances in um from a track to the cell's left edge ({offsets}).",
        "",
    ]
    rows = [("cell", "pin", *ORIENTATIONS, "missed")]
    for (cell, pin), orientations in result.reach.items():
        counts = [f"{len(orientations.get(orientation, ()))} of {len(result.offsets)}" for orientation in ORIENTATIONS]
        missed = [f"{orientation} {' '.join(result.microns(offset) for offset in offsets)}"
                  for miss_cell, miss_pin, orientation, offsets, _ in result.misses()
                  if (miss_cell, miss_pin) == (cell, pin)]
        rows.append((cell, pin, *counts, ", ".join(missed) or "none"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    table = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    table += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines += [*table, rule, ""]
    for cell in result.unpinned:
        lines.append(f"{cell} has no signal pin.")
    return "\n".join(lines).rstrip() + "\n"


def library(configuration: Path) -> tuple[list, list]:
    """The cells and LEF files that a signoff configuration names, the shared files first."""
    settings = tomllib.loads(configuration.read_text())["library"]
    cells = list(settings["cells"])
    shared = [pattern for pattern in settings["lef"] if "{cell}" not in pattern]
    own = [pattern.format(cell=cell) for pattern in settings["lef"] if "{cell}" in pattern for cell in cells]
    return cells, shared + own


def main(configuration: Path, output: Path) -> int:
    cells, lefs = library(configuration)
    result = check(cells, lefs, output.parent / "runs")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(report(result, cells, lefs))
    print(output)
    status = 0
    for cell, pin, orientation, missed, reason in result.misses():
        print(f"{cell} {pin}: {reason} at {orientation}, offsets {' '.join(result.microns(offset) for offset in missed)} um")
        status = 1
    return status
