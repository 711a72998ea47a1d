"""Oxide stress of LSUP_X1 trial sizings on every switching edge, with the delays.

Runs a 10 MHz cycle of each trial in study/lsup_x1/trials/ (or of the cell) at every point with
VDDH at 3.3 V and at the slow corner, with 1, 10 and 50 fF on X at the first with --loads. The project's
stress monitor gives the largest gate voltage of any thick-oxide device at any time point, and
the table beside this script gives it with the device, the edge of A it follows, and D1 and D2.
"""

import argparse
import importlib.util
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from polsh import spice, stress, waves

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUN_DIR = ROOT / "build" / "study" / "lsup_x1_stress"
DECK = STUDY / "stress.cir.in"
RESULTS = STUDY / "stress.csv"
TRIAL_RESULTS = STUDY / "trials_stress.csv"
COMMAND = ".venv/bin/python study/lsup_x1/stress.py"

# The delay measures of the main study runner
_spec = importlib.util.spec_from_file_location("lsup_study", STUDY / "run.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

JOBS = 8
TIMEOUT_S = 300
HALF_PERIOD = 50e-9
RISE_EDGE = 100e-9
FALL_EDGE = 150e-9
LOADS_FF = (1, 10, 50)
DEFAULT_LOAD_FF = 10

# The oxide limit with the monitor's margin, and the delay limit of the specification
LIMIT_V = stress.THICK_LIMIT + stress.MARGIN_MV / 1e3
DELAY_LIMIT_NS = 2.0

TEMPS = (-40, 27, 125)
STRESS_SUPPLIES = (("tt", 1.20, 3.30), ("ff", 1.32, 3.30), ("tt", 1.32, 3.30), ("ss", 1.32, 3.30), ("ss", 1.08, 3.30))
SLOW_SUPPLIES = (("ss", 1.08, 3.00),)
STRESS_POINTS = [study.Point(c, vdd, vddh, t) for c, vdd, vddh in STRESS_SUPPLIES for t in TEMPS]
SLOW_POINTS = [study.Point(c, vdd, vddh, t) for c, vdd, vddh in SLOW_SUPPLIES for t in TEMPS]


def deck(dut, point, load_ff):
    return Template(DECK.read_text()).substitute(
        dut=dut.name, point=point.name, corner=point.corner, temp=point.temp,
        vdd=f"{point.vdd:.2f}", vddh=f"{point.vddh:.2f}", load_ff=load_ff, dut_file=dut.netlist)


def edge_of(time):
    """The edge of A that a time point follows, in the 10 MHz cycle."""
    if RISE_EDGE <= time < FALL_EDGE or time >= 2 * RISE_EDGE:
        return "A rising"
    return "A falling"


def measure(dut, point, load_ff, folder):
    row = {"dut": dut.name, "corner": point.corner, "vdd": point.vdd, "vddh": point.vddh,
           "temp": point.temp, "load_ff": load_ff}
    try:
        report = stress.monitor(folder / "bench.sp", [folder / "cycle.raw"])
        traces = waves.read_raw(folder / "cycle.raw", ["time", "v(a)", "v(x)"])
    except (stress.StressError, waves.WaveError) as error:
        raise study.MeasurementError(str(error)) from None
    time, a, x = traces["time"], traces["v(a)"], traces["v(x)"]
    for key, edge in (("d1_ns", RISE_EDGE), ("d2_ns", FALL_EDGE)):
        try:
            row[key] = study.edge_delay(time, a, x, edge, HALF_PERIOD) * 1e9
        except study.MeasurementError:
            row[key] = math.nan
    worst = report.worst
    row["peak_v"] = worst.voltage
    row["device"] = worst.device.removeprefix("xdut.")
    row["kind"] = worst.kind
    row["edge"] = edge_of(worst.time)
    # The delay limit holds at the specification's load
    misses = []
    if load_ff == DEFAULT_LOAD_FF:
        misses = [key for key in ("d1_ns", "d2_ns") if not row[key] <= DELAY_LIMIT_NS]
    if point in STRESS_POINTS and worst.voltage > LIMIT_V:
        misses.append("stress")
    row["misses"] = " ".join(misses)
    return row


def run_point(dut, point, load_ff, tag):
    folder = RUN_DIR / tag / f"{point.name}_{load_ff}ff"
    for old in folder.glob("*.raw"):
        old.unlink()
    spice.run(deck(dut, point, load_ff), folder, timeout=TIMEOUT_S)
    return measure(dut, point, load_ff, folder)


def jobs_of(duts_and_tags, loads):
    jobs = []
    for dut, tag in duts_and_tags:
        jobs += [(dut, point, load, tag) for point in STRESS_POINTS for load in loads]
        jobs += [(dut, point, DEFAULT_LOAD_FF, tag) for point in SLOW_POINTS]
    return jobs


COLUMNS = ["dut", "corner", "vdd", "vddh", "temp", "load_ff", "d1_ns", "d2_ns",
           "peak_v", "device", "kind", "edge", "misses"]
FORMATS = {"vdd": "{:.2f}", "vddh": "{:.2f}", "d1_ns": "{:.3f}", "d2_ns": "{:.3f}", "peak_v": "{:.4f}"}


def summary(rows):
    lines = []
    for dut in dict.fromkeys(row["dut"] for row in rows):
        own = [row for row in rows if row["dut"] == dut]
        stressed = [row for row in own if study.Point(row["corner"], row["vdd"], row["vddh"], row["temp"])
                    in STRESS_POINTS]
        peak = max(stressed, key=lambda row: row["peak_v"])
        parts = [f"peak {peak['peak_v']:.4f} V ({peak['device']} {peak['kind']}, {peak['edge']}) at "
                 f"{peak['corner']} {peak['vdd']:.2f}/{peak['vddh']:.2f} V {peak['temp']} C {peak['load_ff']} fF"]
        specified = [row for row in own if row["load_ff"] == DEFAULT_LOAD_FF]
        for key in ("d1_ns", "d2_ns"):
            failed = [row for row in specified if math.isnan(row[key])]
            worst = failed[0] if failed else max(specified, key=lambda row: row[key])
            parts.append(f"{key} {worst[key]:.3f} at {worst['corner']} {worst['vdd']:.2f}/{worst['vddh']:.2f} V "
                         f"{worst['temp']} C {DEFAULT_LOAD_FF} fF")
        missed = sum(1 for row in own if row["misses"])
        lines.append(f"{dut}: " + ", ".join(parts) + f", {missed} of {len(own)} runs with a miss")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trials", nargs="*", metavar="TRIAL",
                        help="run the candidate sizings in trials/, all of them or those named")
    parser.add_argument("--loads", action="store_true",
                        help="load X with 1, 10 and 50 fF at the points with VDDH at 3.3 V, not 10 fF alone")
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])

    if args.trials is not None:
        duts = study.trial_duts(args.trials)
        path = TRIAL_RESULTS
    else:
        duts = [(study.LSUP, "LSUP_X1")]
        path = RESULTS
    loads = LOADS_FF if args.loads else (DEFAULT_LOAD_FF,)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        rows = list(pool.map(lambda job: run_point(*job), jobs_of(duts, loads)))
    study.write_table(path, rows, command, COLUMNS, FORMATS)
    for line in summary(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
