"""Our level shifter beside the kit's cells on the same transient benches, for the datasheet.

Each bench of benches/ runs in plain ngspice at every corner and temperature, on LSUP_X1's
extracted and schematic netlists and on the kit's own netlists of sg13g2_LevelUp and
sg13g2_inv_1. signoff extract cannot find sg13g2_LevelUp's schematic in sg13g2_io, so the
kit's cells are compared on their schematics, and LSUP_X1's schematic row is the like-for-like one.
"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, kit, measure, spice, stress

TEMPERATURES = (-40, 27, 125)
TYPICAL = ("typ", 27)
LOWER_BOUND = "is a lower bound"
INVERTER_AREA_UM2 = 1.44 * 3.78


@dataclass(frozen=True)
class Subject:
    label: str
    cell: str
    bench: str
    netlist: str
    ours: bool


def subjects(root: Path) -> list:
    return [
        Subject("LSUP_X1, extracted", "LSUP_X1", "lsup_x1", str(root / "build" / "extracted" / "LSUP_X1.spice"), True),
        Subject("LSUP_X1, schematic", "LSUP_X1", "lsup_x1", str(root / "cells" / "LSUP_X1.spice"), True),
        Subject("sg13g2_LevelUp, schematic", "sg13g2_LevelUp", "kit_levelup",
                str(kit.kit_path("libs.ref/sg13g2_io/spice/sg13g2_io.spi")), False),
        Subject("sg13g2_inv_1, schematic", "sg13g2_inv_1", "kit_inv_1",
                str(kit.kit_path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")), False),
    ]


@dataclass(frozen=True)
class Point:
    subject: Subject
    corner: dict
    temp: int


def run_point(point: Point, root: Path, folder: Path) -> dict:
    """The figures of one bench run, with the stress figures for our cells."""
    corner = point.corner
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    text = (root / "benches" / f"{point.subject.bench}.sp").read_text()
    deck = spice.standalone(text, corner["process"], point.temp, params, [point.subject.netlist])
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    output = spice.run(deck, folder, name="bench")
    figures = spice.figures(output, ["toggle_mhz"])
    figures["toggle_bound"] = LOWER_BOUND in output
    figures |= measure.measure(point.subject.cell, folder / "cycle.raw")
    figures |= measure.static_currents(point.subject.cell, folder)
    if point.subject.ours:
        report = stress.monitor(folder / "bench.sp", sorted(folder.glob("*.raw")))
        figures["overstress_mv"] = report.overstress_mv
        figures["settled_overstress_mv"] = report.settled_overstress_mv
    return figures


def run(root: Path, configuration: Path, folder: Path) -> dict:
    """Figures of every subject at every corner and temperature, keyed by (label, corner, temp)."""
    corners = characterise.corners(configuration, root)
    points = [Point(subject, corner, temp) for subject in subjects(root) for corner in corners
              for temp in TEMPERATURES]
    for subject in subjects(root):
        if not Path(subject.netlist).is_file():
            raise measure.MeasureError(f"no netlist {subject.netlist} for {subject.label}")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = list(pool.map(lambda item: run_point(item[1], root, folder / f"run_{item[0]}"),
                                enumerate(points)))
    return {(point.subject.label, point.corner["name"], point.temp): figures
            for point, figures in zip(points, results)}


def areas(root: Path) -> dict:
    lef = (root / "lef" / "LSUP_X1.lef").read_text()
    width, height = (float(value) for value in lef.split("SIZE", 1)[1].split(";")[0].split("BY"))
    level_up = kit.level_up()
    return {
        "LSUP_X1, extracted": f"{width * height:.2f}",
        "LSUP_X1, schematic": f"{width * height:.2f}",
        "sg13g2_LevelUp, schematic": f"{level_up.area:.2f} ({level_up.pitch_area:.2f} at its pitch)",
        "sg13g2_inv_1, schematic": f"{INVERTER_AREA_UM2:.2f}",
    }


def table(results: dict, root: Path) -> str:
    labels = [subject.label for subject in subjects(root)]

    def at(label, name, corner="typ", temp=27):
        return results[(label, corner, temp)].get(name)

    def worst(label, name, temps=TEMPERATURES, pick=max):
        values = [figures[name] for (each, _, temp), figures in results.items()
                  if each == label and temp in temps and name in figures]
        return pick(values) if values else None

    def toggle(label, value_of):
        value, bound = value_of(label)
        return "n/a" if value is None else f"{value:.0f}{' or more' if bound else ''}"

    def typical_toggle(label):
        figures = results[(label, *TYPICAL)]
        return figures["toggle_mhz"], figures["toggle_bound"]

    def least_toggle(label):
        chosen = min((figures for (each, _, _), figures in results.items() if each == label),
                     key=lambda figures: figures["toggle_mhz"])
        return chosen["toggle_mhz"], chosen["toggle_bound"]

    def number(value, digits):
        return "n/a" if value is None else f"{value:.{digits}f}"

    rows = [
        ("D1 at typ, 27 C (ns)", [number(at(label, "d1_ns"), 3) for label in labels]),
        ("D2 at typ, 27 C (ns)", [number(at(label, "d2_ns"), 3) for label in labels]),
        ("D1, worst of nine points (ns)", [number(worst(label, "d1_ns"), 3) for label in labels]),
        ("D2, worst of nine points (ns)", [number(worst(label, "d2_ns"), 3) for label in labels]),
        ("energy per cycle at typ, 27 C (pJ)", [number(at(label, "energy_pj"), 3) for label in labels]),
        ("static current from VDD, worst at -40 and 27 C (nA)",
         [number(worst(label, "static_na_vdd", (-40, 27)), 3) for label in labels]),
        ("static current from VDD, worst at 125 C (nA)",
         [number(worst(label, "static_na_vdd", (125,)), 2) for label in labels]),
        ("static current from VDDH, worst at -40 and 27 C (nA)",
         [number(worst(label, "static_na_vddh", (-40, 27)), 4) for label in labels]),
        ("static current from VDDH, worst at 125 C (nA)",
         [number(worst(label, "static_na_vddh", (125,)), 2) for label in labels]),
        ("toggle rate at typ, 27 C (MHz)", [toggle(label, typical_toggle) for label in labels]),
        ("toggle rate, least of nine points (MHz)", [toggle(label, least_toggle) for label in labels]),
        ("oxide overstress, worst of nine points (mV)", [number(worst(label, "overstress_mv"), 1) for label in labels]),
        ("area (um2)", [areas(root)[label] for label in labels]),
    ]
    lines = [
        ".. Generated by python -m polsh compare from the benches in benches/. Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - figure",
    ] + [f"     - {label}" for label in labels]
    for name, values in rows:
        lines += [f"   * - {name}"] + [f"     - {value}" for value in values]
    return "\n".join(lines) + "\n"


def main(root: Path, configuration: Path, output: Path) -> Path:
    results = run(root, configuration, root / "build" / "compare")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table(results, root))
    return output
