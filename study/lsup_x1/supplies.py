"""Supply sequences of LSUP_X1 at the nine plan points, with A high and with A low.

Both supplies come up in either order or together, or VDD is dropped and restored while VDDH
stays up. For the last 10% of every hold the table gives the lowest voltage of each pull-down's gate, the
gate stress of the thick-oxide devices on them, and the stress monitor's figures over every
device. With --long, VDD stays off for 100 us at -40 C instead, and the table follows the gate of
the pull-down whose drain is high.
"""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from polsh import spice, stress, waves

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUN_DIR = ROOT / "build" / "study" / "lsup_x1_supplies"
CELL = ROOT / "cells" / "LSUP_X1.spice"
RESULTS = STUDY / "supplies.csv"
LONG_RESULTS = STUDY / "supplies_long.csv"
COMMAND = ".venv/bin/python study/lsup_x1/supplies.py"

JOBS = 4
TIMEOUT_S = 1800
LONG_TIMEOUT_S = 7200

RAMP = 1e-6
HOLD = 1e-6
DROP = 100e-9
OFF = 1e-6
LONG_OFF = 100e-6
MAX_STEP = 100e-12
HOLD_SHARE = 0.1

# X must lie within this share of VDDH from the level that A calls for
FOLLOW_SHARE = 0.1

# Times after VDD reaches 0 at which --long samples the gate, in microseconds
LONG_TIMES_US = (0.1, 1, 2, 5, 10, 20, 50, 100)

TEMPS = (-40, 27, 125)
PLAN_SUPPLIES = (("tt", 1.20, 3.30), ("ss", 1.08, 3.00), ("ff", 1.32, 3.30))
LONG_TEMP = -40

# The pull-downs, as ngspice names them under XDUT
PULLS = {"xdut.xpull": "xpull", "xdut.xpull_n": "xpull_n"}


class MeasurementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    vddh: float
    temp: int

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.corner}_{temp}"


POINTS = [Point(corner, vdd, vddh, temp) for corner, vdd, vddh in PLAN_SUPPLIES for temp in TEMPS]
LONG_POINTS = [Point(corner, vdd, vddh, LONG_TEMP) for corner, vdd, vddh in PLAN_SUPPLIES]


@dataclass(frozen=True)
class Sequence:
    """Corners of each supply's PWL as (time, share of the supply), the holds by name, and the holds
    in which X must be at the level that A calls for."""
    vdd: tuple
    vddh: tuple
    holds: dict
    follows: tuple

    @property
    def stop(self):
        return max(stop for _, stop in self.holds.values())


def sequences(off=OFF):
    up = ((0.0, 0.0), (RAMP, 1.0))
    later = ((0.0, 0.0), (RAMP + HOLD, 0.0), (2 * RAMP + HOLD, 1.0))
    second = (RAMP, RAMP + HOLD)
    final = (2 * RAMP + HOLD, 2 * (RAMP + HOLD))
    fall = HOLD
    off_start = fall + DROP
    back = off_start + off
    restored = back + DROP
    return {
        "vddh_first": Sequence(later, up, {"vdd_off": second, "final": final}, ("final",)),
        "vdd_first": Sequence(up, later, {"vddh_off": second, "final": final}, ("final",)),
        # The latch keeps its state on VDDH while VDD is off, so X must hold in all three holds
        "vdd_drop": Sequence(((0.0, 1.0), (fall, 1.0), (off_start, 0.0), (back, 0.0), (restored, 1.0)),
                             ((0.0, 1.0),),
                             {"before": (0.0, fall), "vdd_off": (off_start, back),
                              "final": (restored, restored + HOLD)},
                             ("before", "vdd_off", "final")),
        "together": Sequence(up, up, {"final": (RAMP, RAMP + HOLD)}, ("final",)),
    }


SEQUENCES = sequences()


@dataclass(frozen=True)
class Run:
    cell: str
    netlist: Path
    sequence: str
    a_high: bool
    point: Point
    off: float = OFF

    @property
    def folder(self):
        state = "a_high" if self.a_high else "a_low"
        tag = self.sequence if self.off == OFF else f"{self.sequence}_{self.off * 1e6:g}us"
        return RUN_DIR / self.cell / tag / state / self.point.name

    @property
    def timeline(self):
        return sequences(self.off)[self.sequence]

    @property
    def holds(self):
        """The holds whose figures are taken, which for a long off time is the off time alone."""
        if self.off == OFF:
            return list(self.timeline.holds)
        return ["vdd_off"]


# Decks

def pwl(corners, level):
    if len(corners) == 1:
        return f"DC {corners[0][1] * level:g}"
    pairs = " ".join(f"{time:g} {share * level:g}" for time, share in corners)
    return f"PWL({pairs})"


def window(start, stop):
    """The last part of a hold, which is where its figures are taken."""
    return stop - HOLD_SHARE * (stop - start), stop


def deck(run, nets=()):
    timeline = run.timeline
    point = run.point
    body = [
        f"VVDD vdd 0 {pwl(timeline.vdd, point.vdd)}",
        f"VVDDH vddh 0 {pwl(timeline.vddh, point.vddh)}",
        # A follows VDD, so it falls with VDD when it is high
        "EA a 0 vdd 0 1" if run.a_high else "VA a 0 0",
        "XDUT a x vdd vddh 0 LSUP_X1",
        "CLOAD x 0 10f",
        ".option reltol=1e-4",
        "",
        ".control",
        "set num_threads=1",
    ]
    if nets:
        body.append("save " + " ".join(f"v({net})" for net in nets))
    body.append(f"tran {MAX_STEP:g} {timeline.stop:g} 0 {MAX_STEP:g}")
    # One raw file per hold, each with the whole run and settled set in that hold alone
    for hold in run.holds:
        start, stop = window(*timeline.holds[hold])
        body += [f"let settled = time ge {start:g} and time le {stop:g}", f"write {hold}.raw"]
    body += ["quit", ".endc", ".end"]
    state = "high" if run.a_high else "low"
    text = "\n".join([f"LSUP_X1 supply sequence {run.sequence}, A {state}", *body]) + "\n"
    return spice.standalone(text, point.corner, point.temp, {}, [run.netlist])


def cell_devices(run):
    """Every MOSFET of the run's deck, flattened, with the deck written beside the run."""
    run.folder.mkdir(parents=True, exist_ok=True)
    path = run.folder / "devices.sp"
    path.write_text(deck(run))
    return stress.devices(path)


def nets_of(devices):
    nets = {"a", "x", "vdd", "vddh"}
    for device in devices:
        nets.update((device.drain, device.gate, device.source, device.body))
    nets.discard("0")
    return sorted(nets)


def added_devices(devices):
    """Thick-oxide devices other than the pull-downs with a diffusion on a pull-down's gate."""
    gates = {device.gate for device in devices if device.name in PULLS}
    return [device for device in devices
            if device.thick and device.name not in PULLS and ({device.drain, device.source} & gates)]


# Measures

def trace(traces, net):
    if net == "0":
        return np.zeros(len(traces["time"]))
    name = f"v({net})"
    if name not in traces:
        raise MeasurementError(f"no trace {name}")
    return traces[name]


def lowest(traces, net, mask):
    return float(np.min(trace(traces, net)[mask]))


def gate_stress(traces, device, mask):
    """Largest gate-to-drain and gate-to-source voltage of a device where the mask is set."""
    gate = trace(traces, device.gate)
    vgd = float(np.max(np.abs(gate - trace(traces, device.drain))[mask]))
    vgs = float(np.max(np.abs(gate - trace(traces, device.source))[mask]))
    return vgd, vgs


def hold_mask(time, start, stop):
    low, high = window(start, stop)
    mask = (time >= low) & (time <= high)
    if not mask.any():
        raise MeasurementError(f"no time points between {low:g} s and {high:g} s")
    return mask


def finished(traces, stop):
    time = traces["time"]
    if len(time) == 0 or time[-1] < stop * (1 - 1e-9):
        end = time[-1] if len(time) else 0.0
        raise MeasurementError(f"the transient stopped at {end:g} s, short of {stop:g} s")
    return time


def read(raw):
    try:
        return waves.read_raw(raw)
    except waves.WaveError as error:
        raise MeasurementError(str(error)) from None


def monitored(run, raw):
    """The project's stress monitor over every device of the run, settled in the raw file's hold."""
    try:
        return stress.monitor(run.folder / "supplies.sp", [raw])
    except stress.StressError as error:
        raise MeasurementError(str(error)) from None


def excess(voltage):
    """True where a thick-oxide gate is over its settled limit by more than the monitor's margin."""
    return (voltage - stress.THICK_LIMIT) * 1e3 > stress.MARGIN_MV


def measure(run, devices):
    traces = read(run.folder / f"{run.holds[0]}.raw")
    time = finished(traces, run.timeline.stop)
    pulls = {PULLS[device.name]: device for device in devices if device.name in PULLS}
    if set(pulls) != set(PULLS.values()):
        raise MeasurementError(f"{run.netlist} has no {', '.join(sorted(set(PULLS.values()) - set(pulls)))}")
    added = added_devices(devices)

    rows = []
    for hold in run.holds:
        mask = hold_mask(time, *run.timeline.holds[hold])
        row = {"cell": run.cell, "sequence": run.sequence, "a": "high" if run.a_high else "low",
               "corner": run.point.corner, "vdd": run.point.vdd, "vddh": run.point.vddh,
               "temp": run.point.temp, "hold": hold,
               "xpull_gate_min_v": lowest(traces, pulls["xpull"].gate, mask),
               "xpull_n_gate_min_v": lowest(traces, pulls["xpull_n"].gate, mask),
               "x_v": float(np.mean(trace(traces, "x")[mask]))}
        for key, device in sorted(pulls.items()):
            row[f"{key}_vgd_v"], row[f"{key}_vgs_v"] = gate_stress(traces, device, mask)
        if added:
            figures = {device.name: gate_stress(traces, device, mask) for device in added}
            worst = max(figures, key=lambda name: max(figures[name]))
            row["added_device"] = worst.removeprefix("xdut.")
            row["added_vgd_v"], row["added_vgs_v"] = figures[worst]
        else:
            row["added_device"] = "none"
            row["added_vgd_v"] = row["added_vgs_v"] = math.nan

        # Every device of the cell, in this hold and over the whole run
        report = monitored(run, run.folder / f"{hold}.raw")
        row["settled_v"] = report.worst_settled.voltage
        row["settled"] = f"{report.worst_settled.device.removeprefix('xdut.')} {report.worst_settled.kind}"
        row["peak_v"] = report.worst.voltage
        row["peak"] = f"{report.worst.device.removeprefix('xdut.')} {report.worst.kind}"

        thick = ("xpull_vgd_v", "xpull_vgs_v", "xpull_n_vgd_v", "xpull_n_vgs_v", "added_vgd_v", "added_vgs_v")
        misses = [key.removesuffix("_v") for key in thick if excess(row[key])]
        for key, found in (("settled", report.worst_settled), ("peak", report.worst)):
            if found.excess_mv > stress.MARGIN_MV:
                misses.append(key)
        if hold in run.timeline.follows:
            wanted = run.point.vddh if run.a_high else 0.0
            if abs(row["x_v"] - wanted) > FOLLOW_SHARE * run.point.vddh:
                misses.append("x")
        row["misses"] = " ".join(misses)
        rows.append(row)
    return rows


def long_rows(run, devices):
    """The gate of the pull-down whose drain is high, sampled through the off time."""
    traces = read(run.folder / "vdd_off.raw")
    time = finished(traces, run.timeline.stop)
    name = "xdut.xpull" if run.a_high else "xdut.xpull_n"
    device = next((device for device in devices if device.name == name), None)
    if device is None:
        raise MeasurementError(f"{run.netlist} has no {name}")
    start, _ = run.timeline.holds["vdd_off"]
    gate = trace(traces, device.gate)
    drain = trace(traces, device.drain)
    rows = []
    for sample in LONG_TIMES_US:
        at = start + sample * 1e-6
        if at > time[-1]:
            raise MeasurementError(f"no time point at {at:g} s")
        gate_v = float(np.interp(at, time, gate))
        rows.append({"cell": run.cell, "a": "high" if run.a_high else "low",
                     "corner": run.point.corner, "vdd": run.point.vdd, "vddh": run.point.vddh,
                     "temp": run.point.temp, "device": name.removeprefix("xdut."),
                     "time_us": sample, "gate_v": gate_v,
                     "vgd_v": abs(gate_v - float(np.interp(at, time, drain)))})
    return rows


# Runs

def simulate(run, long=False):
    devices = cell_devices(run)
    for old in run.folder.glob("*.raw"):
        old.unlink()
    spice.run(deck(run, nets_of(devices)), run.folder, timeout=LONG_TIMEOUT_S if long else TIMEOUT_S,
              name="supplies")
    if long:
        return long_rows(run, devices)
    return measure(run, devices)


def netlist_of(name):
    if name == "LSUP_X1":
        return CELL
    path = STUDY / "trials" / f"{name}.spice"
    if not path.is_file():
        raise ValueError(f"no trial named {name} in {STUDY / 'trials'}")
    return path


def runs_of(names, long=False):
    cells = [(name, netlist_of(name)) for name in names]
    if long:
        return [Run(name, netlist, "vdd_drop", a_high, point, LONG_OFF)
                for name, netlist in cells for point in LONG_POINTS for a_high in (True, False)]
    return [Run(name, netlist, sequence, a_high, point)
            for name, netlist in cells for sequence in SEQUENCES
            for a_high in (True, False) for point in POINTS]


def run_all(runs, long=False):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return [row for rows in pool.map(lambda run: simulate(run, long), runs) for row in rows]


# Tables

COLUMNS = ["cell", "sequence", "a", "corner", "vdd", "vddh", "temp", "hold", "x_v",
           "xpull_gate_min_v", "xpull_n_gate_min_v", "xpull_vgd_v", "xpull_vgs_v", "xpull_n_vgd_v", "xpull_n_vgs_v",
           "added_device", "added_vgd_v", "added_vgs_v", "settled_v", "settled", "peak_v", "peak", "misses"]
LONG_COLUMNS = ["cell", "a", "corner", "vdd", "vddh", "temp", "device", "time_us", "gate_v", "vgd_v"]
FORMATS = {"vdd": "{:.2f}", "vddh": "{:.2f}", "time_us": "{:g}", "gate_v": "{:.4f}"}
FORMATS.update({name: "{:.4f}" for name in COLUMNS + LONG_COLUMNS if name.endswith("_v")})


def cell_text(column, value):
    if isinstance(value, float) and math.isnan(value):
        return ""
    return FORMATS.get(column, "{}").format(value)


def write_table(path, rows, command, columns):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}, run from the repository root; do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([cell_text(column, row[column]) for column in columns])


def worst(rows, key, pick):
    chosen = [row for row in rows if not math.isnan(row[key])]
    if not chosen:
        return None
    return pick(chosen, key=lambda row: row[key])


def summary(rows):
    lines = []
    for cell in dict.fromkeys(row["cell"] for row in rows):
        own = [row for row in rows if row["cell"] == cell]
        parts = []
        for key, pick in (("xpull_gate_min_v", min), ("xpull_n_gate_min_v", min), ("xpull_vgd_v", max),
                          ("xpull_n_vgd_v", max), ("added_vgd_v", max), ("added_vgs_v", max)):
            row = worst(own, key, pick)
            if row is not None:
                parts.append(f"{key} {row[key]:.4f} in {row['sequence']} {row['hold']}, A {row['a']}, "
                             f"{row['corner']} {row['temp']} C")
        missed = sum(1 for row in own if row["misses"])
        lines.append(f"{cell}: " + "; ".join(parts) + f"; {missed} of {len(own)} holds with a miss")
    return lines


def long_summary(rows):
    lines = []
    for row in rows:
        if row["time_us"] == LONG_TIMES_US[-1]:
            lines.append(f"{row['cell']}: {row['device']} gate {row['gate_v']:.4f} V after "
                         f"{row['time_us']:g} us off, A {row['a']}, {row['corner']} {row['temp']} C")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=["LSUP_X1"], metavar="CELL",
                        help="LSUP_X1 for the cell or the name of a trial in trials/ (default LSUP_X1)")
    parser.add_argument("--long", action="store_true",
                        help=f"hold VDD off for {LONG_OFF * 1e6:g} us at {LONG_TEMP} C instead")
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    try:
        runs = runs_of(args.cells, args.long)
    except ValueError as error:
        parser.error(str(error))

    rows = run_all(runs, args.long)
    if args.long:
        write_table(LONG_RESULTS, rows, command, LONG_COLUMNS)
        lines = long_summary(rows)
    else:
        write_table(RESULTS, rows, command, COLUMNS)
        lines = summary(rows)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
