"""The supply-sequence bench of the sign-off on LSUP_X1 trial sizings, at the nine plan points.

Runs benches/lsup_x1_supplies.sp on each trial in study/lsup_x1/trials/ (or on the cell) and
takes its figures as the sign-off does, with polsh.sequences for X and the static currents and
the stress monitor over the eight transients. Each static current is the largest in any settled
window, which includes the windows where one supply is off.
"""

import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from polsh import sequences, spice, stress

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUN_DIR = ROOT / "build" / "study" / "lsup_x1_sequences"
BENCH = ROOT / "benches" / "lsup_x1_supplies.sp"
RESULTS = STUDY / "sequences.csv"
TRIAL_RESULTS = STUDY / "trials_sequences.csv"
COMMAND = ".venv/bin/python study/lsup_x1/sequences.py"

_spec = importlib.util.spec_from_file_location("lsup_study", STUDY / "run.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

JOBS = 8
TIMEOUT_S = 1800

POINTS = [study.Point(c, vdd, vddh, t) for c, vdd, vddh in study.PLAN_SUPPLIES for t in study.TEMPS]

# Limits of the specification, for the misses column
STATIC_LIMIT_NA = {-40: 100.0, 27: 100.0, 125: 1000.0}
STRESS_LIMIT_MV = stress.MARGIN_MV


def run_point(dut, point, tag):
    folder = RUN_DIR / tag / point.name
    for old in folder.glob("*.raw"):
        old.unlink()
    deck = spice.standalone(BENCH.read_text(), point.corner, point.temp,
                            {"vdd": point.vdd, "vddh": point.vddh}, [dut.netlist])
    spice.run(deck, folder, timeout=TIMEOUT_S, name="run")
    figures = sequences.measure(folder)
    report = stress.monitor(folder / "run.sp", sequences.raws(folder))
    row = {"dut": dut.name, "corner": point.corner, "vdd": point.vdd, "vddh": point.vddh, "temp": point.temp,
           **figures, "overstress_mv": report.overstress_mv, "settled_overstress_mv": report.settled_overstress_mv}
    misses = [] if figures["x_follows"] == 1 else ["x_follows"]
    misses += [key for key in ("static_na_vdd", "static_na_vddh") if row[key] > STATIC_LIMIT_NA[point.temp]]
    misses += [key for key in ("overstress_mv", "settled_overstress_mv") if row[key] > STRESS_LIMIT_MV]
    row["misses"] = " ".join(misses)
    return row


COLUMNS = ["dut", "corner", "vdd", "vddh", "temp", "x_follows", "static_na_vdd", "static_na_vddh",
           "overstress_mv", "settled_overstress_mv", "misses"]
FORMATS = {"vdd": "{:.2f}", "vddh": "{:.2f}", "static_na_vdd": "{:.4g}", "static_na_vddh": "{:.4g}",
           "overstress_mv": "{:.3f}", "settled_overstress_mv": "{:.3f}"}


def summary(rows):
    lines = []
    for dut in dict.fromkeys(row["dut"] for row in rows):
        own = [row for row in rows if row["dut"] == dut]
        parts = []
        for key in ("static_na_vdd", "static_na_vddh", "overstress_mv", "settled_overstress_mv"):
            worst = max(own, key=lambda row: row[key])
            parts.append(f"{key} {worst[key]:.4g} at {worst['corner']} {worst['temp']} C")
        missed = sum(1 for row in own if row["misses"])
        lines.append(f"{dut}: " + ", ".join(parts) + f", {missed} of {len(own)} points with a miss")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trials", nargs="*", metavar="TRIAL",
                        help="run the candidate sizings in trials/, all of them or those named")
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])

    if args.trials is not None:
        duts, path = study.trial_duts(args.trials), TRIAL_RESULTS
    else:
        duts, path = [(study.LSUP, "LSUP_X1")], RESULTS
    jobs = [(dut, point, tag) for dut, tag in duts for point in POINTS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        rows = list(pool.map(lambda job: run_point(*job), jobs))
    study.write_table(path, rows, command, COLUMNS, FORMATS)
    for line in summary(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
