"""Schematic study of LSUP_X1 against the kit's sg13g2_LevelUp.

Runs the bench deck at 21 supply, model and temperature points and writes the
delays, latch-node excursions, static currents and full switching of each point
to a table beside this script. A is driven by a kit inverter of a chosen size,
and with --trials the runner takes the sizings in trials/ instead of the cell.
With --write it runs the write-margin bench of benches/ at nine points instead.
"""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from spicelib import RawRead

from polsh import spice

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUN_DIR = ROOT / "build" / "study" / "lsup_x1"
DECK = STUDY / "bench.cir.in"
RESULTS = STUDY / "results.csv"
TRIAL_RESULTS = STUDY / "trials.csv"
WRITE_RESULTS = STUDY / "write.csv"
TRIAL_WRITE_RESULTS = STUDY / "trials_write.csv"
WRITE_BENCH = ROOT / "benches" / "lsup_x1_write.sp"
COMMAND = ".venv/bin/python study/lsup_x1/run.py"

KIT = spice.kit()
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_IO = KIT / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"

JOBS = 6
TIMEOUT_S = 300
HALF_PERIOD = 10e-9
FIRST_EDGE = 1e-9
SETTLED_SHARE = 0.1
DELAY_SHARE = 0.9
MIN_SWING = 0.05

# Edges of the second input period: A falls at 21 ns (X falls) and rises at 31 ns (X rises)
FALL_EDGE = FIRST_EDGE + 2 * HALF_PERIOD
RISE_EDGE = FIRST_EDGE + 3 * HALF_PERIOD
SETTLED_WINDOWS = [FIRST_EDGE + k * HALF_PERIOD for k in range(1, 5)]

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SWITCH_SHARE = 0.1
EXCURSION_LIMIT = 0.3
DELAY_LIMIT_NS = 2.0
STATIC_LIMIT_NA = {-40: 100.0, 27: 100.0, 125: 1000.0}
WRITE_LIMIT_V = 0.97
WRITE_VDDH = 3.3


class MeasurementError(RuntimeError):
    pass


DRIVERS = {"inv_1": "sg13g2_inv_1", "inv_8": "sg13g2_inv_8"}
DEFAULT_DRIVER = "inv_1"


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    vddh: float
    temp: int

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.corner}_{self.vdd:.2f}_{self.vddh:.2f}_{temp}".replace(".", "p")


@dataclass(frozen=True)
class Dut:
    name: str
    netlist: Path
    instance: str
    latch: str
    latch_n: str


TEMPS = (-40, 27, 125)
PLAN_SUPPLIES = (("tt", 1.20, 3.30), ("ss", 1.08, 3.00), ("ff", 1.32, 3.30))
CROSS_SUPPLIES = (("ss", 1.08, 3.30), ("ff", 1.32, 3.00))
HIGH_SUPPLIES = (("tt", 1.32, 3.30), ("ss", 1.32, 3.30))
POINTS = [Point(c, vdd, vddh, t)
          for c, vdd, vddh in PLAN_SUPPLIES + CROSS_SUPPLIES + HIGH_SUPPLIES for t in TEMPS]
WRITE_POINTS = [Point(c, vdd, WRITE_VDDH, t) for c, vdd, _ in PLAN_SUPPLIES for t in TEMPS]

LSUP = Dut("LSUP_X1", ROOT / "cells" / "LSUP_X1.spice",
           "XDUT a x vdd vddh 0 LSUP_X1", "xdut.latch", "xdut.latch_n")
LEVELUP = Dut("sg13g2_LevelUp", KIT_IO,
              "XDUT vdd vddh 0 a x sg13g2_LevelUp", "xdut.lvld", "xdut.lvld_n")


# Waveform measures

def read_raw(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"raw file {path} is missing")
    try:
        raw = RawRead(path, verbose=False, dialect="ngspice")
        points = int(raw.get_raw_property("No. Points"))
        available = {name.lower() for name in raw.get_trace_names()}
        waves = {}
        for name in names:
            if name.lower() not in available:
                raise MeasurementError(f"raw file {path} has no trace {name}")
            waves[name] = np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex))
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"raw file {path} cannot be read: {error}") from error
    for name, wave in waves.items():
        if len(wave) != points:
            raise MeasurementError(f"raw file {path} holds {len(wave)} of {points} points of {name}")
    return waves


def settled_level(time, wave, start, stop):
    window = (time >= stop - SETTLED_SHARE * (stop - start)) & (time <= stop)
    if not window.any():
        raise MeasurementError(f"no samples between {start:g} s and {stop:g} s")
    return float(np.mean(wave[window]))


def crossing(time, wave, level, after, rising):
    start = int(np.searchsorted(time, after))
    above = wave[start:] >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(hits) == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:.4g} after {after:g} s")
    k = start + int(hits[0])
    t0, t1, v0, v1 = time[k], time[k + 1], wave[k], wave[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def swing(time, wave, edge, half_period):
    before = settled_level(time, wave, edge - half_period, edge)
    after = settled_level(time, wave, edge, edge + half_period)
    if abs(after - before) < MIN_SWING:
        raise MeasurementError(f"no swing at {edge:g} s ({before:.4g} V to {after:.4g} V)")
    return before, after


def edge_delay(time, source, target, edge, half_period):
    """Delay from the source's 50% point to the target's 90% point, each of its own swing."""
    s0, s1 = swing(time, source, edge, half_period)
    x0, x1 = swing(time, target, edge, half_period)
    start = crossing(time, source, s0 + 0.5 * (s1 - s0), edge, s1 > s0)
    stop = crossing(time, target, x0 + DELAY_SHARE * (x1 - x0), start, x1 > x0)
    return stop - start


def transition(time, wave, edge, half_period):
    """Time the wave takes from 20% to 80% of its own swing at the edge."""
    s0, s1 = swing(time, wave, edge, half_period)
    rising = s1 > s0
    start = crossing(time, wave, s0 + SLEW_LOW * (s1 - s0), edge, rising)
    stop = crossing(time, wave, s0 + SLEW_HIGH * (s1 - s0), start, rising)
    return stop - start


def excursion(waves, low, high):
    """Worst excursion of any node below low and above high, positive past the rail."""
    under = max(low - float(np.min(wave)) for wave in waves)
    over = max(float(np.max(wave)) - high for wave in waves)
    return under, over


def switches(time, wave, low, high):
    margin = SWITCH_SHARE * (high - low)
    levels = [settled_level(time, wave, stop - HALF_PERIOD, stop) for stop in SETTLED_WINDOWS]
    lows, highs = levels[0::2], levels[1::2]
    return all(abs(v - low) <= margin for v in lows) and all(abs(v - high) <= margin for v in highs)


# Runs

def table_path(base, driver):
    if driver == DEFAULT_DRIVER:
        return base
    return base.with_name(f"{base.stem}_{driver}{base.suffix}")


def transient_deck(dut, point, driver):
    return Template(DECK.read_text()).substitute(
        dut=dut.name, point=point.name, corner=point.corner, temp=point.temp,
        driver=DRIVERS[driver],
        vdd=f"{point.vdd:.2f}", vddh=f"{point.vddh:.2f}",
        stdcell=STDCELL, dut_file=dut.netlist, dut_instance=dut.instance,
        latch=dut.latch, latch_n=dut.latch_n)


def static_na(folder):
    currents = {}
    for state in ("a_low", "a_high"):
        waves = read_raw(folder / f"op_{state}.raw", ["i(vvdd)", "i(vvddh)"])
        currents[f"i_vdd_{state}_na"] = -waves["i(vvdd)"][0] * 1e9
        currents[f"i_vddh_{state}_na"] = -waves["i(vvddh)"][0] * 1e9
    return currents


def measure(dut, point, folder):
    latch, latch_n = f"v({dut.latch})", f"v({dut.latch_n})"
    waves = read_raw(folder / "tran.raw", ["time", "v(a)", "v(x)", latch, latch_n])
    time, a, x = waves["time"], waves["v(a)"], waves["v(x)"]
    row = {"dut": dut.name, "corner": point.corner, "vdd": point.vdd,
           "vddh": point.vddh, "temp": point.temp}
    misses = []

    for key, edge in (("d1_ns", RISE_EDGE), ("d2_ns", FALL_EDGE)):
        try:
            row[key] = edge_delay(time, a, x, edge, HALF_PERIOD) * 1e9
        except MeasurementError:
            row[key] = math.nan
        if not row[key] <= DELAY_LIMIT_NS:
            misses.append(key)

    for key, edge in (("a_rise_ps", RISE_EDGE), ("a_fall_ps", FALL_EDGE)):
        row[key] = transition(time, a, edge, HALF_PERIOD) * 1e12

    row["under_v"], row["over_v"] = excursion([waves[latch], waves[latch_n]], 0.0, point.vddh)
    row["under_latch_v"] = excursion([waves[latch]], 0.0, point.vddh)[0]
    row["under_latch_n_v"] = excursion([waves[latch_n]], 0.0, point.vddh)[0]
    if row["under_v"] >= EXCURSION_LIMIT:
        misses.append("under")
    if row["over_v"] >= EXCURSION_LIMIT:
        misses.append("over")

    row.update(static_na(folder))
    limit = STATIC_LIMIT_NA[point.temp]
    for supply in ("vdd", "vddh"):
        worst = max(row[f"i_{supply}_a_low_na"], row[f"i_{supply}_a_high_na"])
        if worst > limit:
            misses.append(f"static_{supply}")

    row["switches"] = switches(time, x, 0.0, point.vddh)
    if not row["switches"]:
        misses.append("switch")
    row["misses"] = " ".join(misses)
    return row


def run_point(dut, point, driver, tag):
    folder = RUN_DIR / driver / tag / point.name
    for old in folder.glob("*.raw"):
        old.unlink()
    spice.run(transient_deck(dut, point, driver), folder, timeout=TIMEOUT_S)
    return measure(dut, point, folder)


def run_all(duts_and_tags, driver):
    jobs = [(dut, point, driver, tag) for dut, tag in duts_and_tags for point in POINTS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda job: run_point(*job), jobs))


# Write margin

def run_write_point(dut, point, tag):
    deck = spice.standalone(WRITE_BENCH.read_text(), point.corner, point.temp,
                            {"vdd": point.vdd, "vddh": point.vddh}, [dut.netlist])
    row = {"dut": dut.name, "corner": point.corner, "vddh": point.vddh, "temp": point.temp}
    try:
        output = spice.run(deck, RUN_DIR / "write" / tag / point.name, timeout=TIMEOUT_S)
        row.update(spice.figures(output, WRITE_COLUMNS))
    except spice.SimulationError:
        # a latch that holds no wrong state, or is not written below the sweep's top, gives no figure
        row.update({name: math.nan for name in WRITE_COLUMNS})
    row["misses"] = "" if row["vdd_write_v"] <= WRITE_LIMIT_V else "vdd_write_v"
    return row


def run_write(duts_and_tags):
    jobs = [(dut, point, tag) for dut, tag in duts_and_tags for point in WRITE_POINTS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda job: run_write_point(*job), jobs))


def write_summary(rows):
    lines = []
    for dut in dict.fromkeys(row["dut"] for row in rows):
        own = [row for row in rows if row["dut"] == dut]
        failed = [row for row in own if math.isnan(row["vdd_write_v"])]
        worst = failed[0] if failed else max(own, key=lambda row: row["vdd_write_v"])
        missed = sum(1 for row in own if row["misses"])
        lines.append(f"{dut}: vdd_write_v {worst['vdd_write_v']:.4f} at {worst['corner']} "
                     f"{worst['temp']} C, {missed} of {len(own)} points with a miss")
    return lines


# Tables

COLUMNS = ["dut", "corner", "vdd", "vddh", "temp", "a_rise_ps", "a_fall_ps",
           "d1_ns", "d2_ns", "under_v", "over_v",
           "under_latch_v", "under_latch_n_v",
           "i_vdd_a_low_na", "i_vdd_a_high_na", "i_vddh_a_low_na", "i_vddh_a_high_na",
           "switches", "misses"]
FORMATS = {"vdd": "{:.2f}", "vddh": "{:.2f}", "a_rise_ps": "{:.1f}", "a_fall_ps": "{:.1f}",
           "d1_ns": "{:.3f}", "d2_ns": "{:.3f}",
           "under_v": "{:.3f}", "over_v": "{:.3f}", "under_latch_v": "{:.3f}",
           "under_latch_n_v": "{:.3f}", "i_vdd_a_low_na": "{:.3g}",
           "i_vdd_a_high_na": "{:.3g}", "i_vddh_a_low_na": "{:.3g}", "i_vddh_a_high_na": "{:.3g}"}


WRITE_COLUMNS = ["vdd_write_high_v", "vdd_write_low_v", "vdd_write_v"]
WRITE_TABLE = ["dut", "corner", "vddh", "temp", *WRITE_COLUMNS, "misses"]
FORMATS.update({name: "{:.4f}" for name in WRITE_COLUMNS})


def write_table(path, rows, command, columns=COLUMNS, formats=None):
    formats = FORMATS if formats is None else formats
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}, run from the repository root; do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([formats.get(c, "{}").format(row[c]) for c in columns])


EXCURSIONS = ("under_v", "under_latch_v", "under_latch_n_v", "over_v")


def summary(rows):
    """Worst figure of each kind for every design, a failed delay counted as the worst."""
    lines = []
    for dut in dict.fromkeys(row["dut"] for row in rows):
        own = [row for row in rows if row["dut"] == dut]
        worst = {key: max(own, key=lambda row: -math.inf if math.isnan(row[key]) else row[key])
                 for key in EXCURSIONS}
        for key in ("d1_ns", "d2_ns"):
            failed = [row for row in own if math.isnan(row[key])]
            worst[key] = failed[0] if failed else max(own, key=lambda row: row[key])
        parts = [f"{key} {worst[key][key]:.3f} at {worst[key]['corner']} "
                 f"{worst[key]['vdd']:.2f}/{worst[key]['vddh']:.2f} V {worst[key]['temp']} C"
                 for key in ("d1_ns", "d2_ns", *EXCURSIONS)]
        missed = sum(1 for row in own if row["misses"])
        lines.append(f"{dut}: " + ", ".join(parts) + f", {missed} of {len(own)} points with a miss")
    return lines


def trial_number(name):
    return int(name[1:].split("_", 1)[0])


def trial_duts(names=()):
    duts = []
    netlists = sorted((STUDY / "trials").glob("*.spice"), key=lambda path: trial_number(path.stem))
    unknown = set(names) - {netlist.stem for netlist in netlists}
    if unknown:
        raise ValueError(f"no trial named {', '.join(sorted(unknown))} in {STUDY / 'trials'}")
    if names:
        netlists = [netlist for netlist in netlists if netlist.stem in names]
    for netlist in netlists:
        duts.append((Dut(netlist.stem, netlist, LSUP.instance, LSUP.latch, LSUP.latch_n),
                     f"trials/{netlist.stem}"))
    return duts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trials", nargs="*", metavar="TRIAL",
                        help="run the candidate sizings in trials/, all of them or those named")
    parser.add_argument("--driver", choices=sorted(DRIVERS), default=DEFAULT_DRIVER,
                        help="kit inverter that drives A (default %(default)s)")
    parser.add_argument("--write", action="store_true",
                        help="run the write-margin bench, which has no driver, instead of the transient")
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])

    if args.write:
        if args.driver != DEFAULT_DRIVER:
            parser.error("the write-margin bench has no driver")
        if args.trials is not None:
            rows = run_write(trial_duts(args.trials))
            write_table(TRIAL_WRITE_RESULTS, rows, command, WRITE_TABLE)
        else:
            rows = run_write([(LSUP, "LSUP_X1")])
            write_table(WRITE_RESULTS, rows, command, WRITE_TABLE)
        for line in write_summary(rows):
            print(line)
        return 0

    if args.trials is not None:
        rows = run_all(trial_duts(args.trials), args.driver)
        write_table(table_path(TRIAL_RESULTS, args.driver), rows, command)
    else:
        rows = run_all([(LSUP, "LSUP_X1"), (LEVELUP, "sg13g2_LevelUp")], args.driver)
        write_table(table_path(RESULTS, args.driver), rows, command)

    print(f"A driven by {DRIVERS[args.driver]}")
    for line in summary(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
