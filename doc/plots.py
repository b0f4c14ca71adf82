#!/usr/bin/env python3
# =============================================================================
# plots.py   generates the datasheet curves in doc/ from signoff runs
# =============================================================================
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ridspa import MeasurementError                                   # noqa: E402
from ridspa.post import CARRIER, WINDOW_PERIODS, burst_wakeup, edges, split_ratio  # noqa: E402
from ridspa.waveform import envelope, read_wrdata                     # noqa: E402

CONFIG        = "signoff/ridspa.toml"
LIMITS        = "signoff/ridspa.limits.toml"
REPORT        = "build/signoff/ridspa/report.json"
CORNERS       = ["tt", "ss_hot", "ss_cold", "ff_hot"]
DRIVES_DBM    = [-15.0, -12.0, -9.0, -6.0, -3.0, 0.0, 3.0]
SUPPLIES_V    = [1.3, 1.35, 1.4, 1.45, 1.5]
RATED_DBM     = 0.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SPLIT_PERIODS = 2
FLOOR_DBM     = -30.0
DPI           = 100


class PlotError(Exception):
    """A curve that cannot be drawn from the runs given."""


# -----------------------------------------------------------------------------
# Reading signoff's run folders
# -----------------------------------------------------------------------------

def read_values(path):
    """The rows of a spec/values.csv as dicts, with the value as a float."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise PlotError(f"{path}:{number}: value '{row['value']}' is not a number") from None
        if not math.isfinite(row["value"]):
            raise PlotError(f"{path}:{number}: value is not finite")
        rows.append(row)
    return rows


def parse_where(text):
    """Corner and settings of a values.csv 'where', such as 'tt pin_dbm=-6.0'."""
    fields = text.split()
    if not fields:
        raise PlotError("an empty 'where'")
    settings = {}
    for field in fields[1:]:
        name, equals, value = field.partition("=")
        if not equals or not name:
            raise PlotError(f"'{text}': '{field}' is not NAME=VALUE")
        try:
            settings[name] = float(value)
        except ValueError:
            raise PlotError(f"'{text}': '{value}' is not a number") from None
    return fields[0], settings


def sweep(rows, row, corner, parameter, points):
    """One row's values over a swept parameter at one corner, in the order of points.

    Every point must be there exactly once. Returns the values and the set of
    netlist kinds that signoff gives for them.
    """
    found = {}
    netlists = set()
    for entry in rows:
        if entry["row"] != row:
            continue
        where_corner, settings = parse_where(entry["where"])
        if where_corner != corner or parameter not in settings:
            continue
        point = settings[parameter]
        key = next((p for p in points if math.isclose(p, point, rel_tol=0, abs_tol=1e-9)), None)
        if key is None:
            continue
        if key in found:
            raise PlotError(f"row {row} has two values at {corner} {parameter}={point}")
        found[key] = entry["value"]
        netlists.add(entry["netlist"])
    missing = [point for point in points if point not in found]
    if missing:
        raise PlotError(f"row {row} has no value at {corner} {parameter}="
                        + ", ".join(f"{point:g}" for point in missing))
    return np.array([found[point] for point in points]), netlists


def trip_samples(spec, corners):
    """Trip point of every mismatch sample, by corner, from the sample folders of a run.

    A sample whose bench printed no trip_dbm has None, because the trip bench
    prints no value for a sample that it cannot bracket.
    """
    samples = {corner: {} for corner in corners}
    for folder in sorted(Path(spec, "trip").glob("*_sample_*")):
        match = re.fullmatch(r"(.+)_sample_(\d+)", folder.name)
        if not match or match.group(1) not in samples:
            continue
        log = folder / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise PlotError(f"cannot read {log}: {error}") from error
        found = re.findall(r"^trip_dbm = (.*)$", text, flags=re.MULTILINE)
        if len(found) > 1:
            raise PlotError(f"{log} holds {len(found)} trip_dbm lines")
        value = None
        if found:
            try:
                value = float(found[0])
            except ValueError:
                raise PlotError(f"{log}: trip_dbm '{found[0]}' is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{log}: trip_dbm is not finite")
        samples[match.group(1)][int(match.group(2))] = value
    empty = [corner for corner in corners if not samples[corner]]
    if empty:
        raise PlotError(f"no trip sample folder under {spec} at " + ", ".join(empty))
    return {corner: dict(sorted(found.items())) for corner, found in samples.items()}


def read_report(path):
    """The report.json of a whole signoff run, which signoff writes when the run ends."""
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise PlotError(f"no report of a whole signoff run at {path} ({error.strerror}); "
                        f"the trip samples come only from such a run") from error
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or not report:
        raise PlotError(f"{path} holds no report")
    return report


def read_limits(path, names):
    """The min and max of the named rows of a limits file, None where a side has no bound."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path} is not TOML: {error}") from error
    found = {row.get("name"): (row.get("min"), row.get("max")) for row in rows if isinstance(row, dict)}
    missing = [name for name in names if name not in found or found[name] == (None, None)]
    if missing:
        raise PlotError(f"{path} has no bounded row " + ", ".join(missing))
    return {name: found[name] for name in names}


def cpu_seconds(folder):
    """The cpu_s that a run printed in its run.log."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    found = re.findall(r"^cpu_s = ([0-9.eE+-]+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path} holds {len(found)} cpu_s lines, expected 1")
    return float(found[0])


def run_folder(out, bench, corner, parameter=None, point=None):
    name = corner if parameter is None else f"{corner}_{parameter}_{float(point)}"
    folder = Path(out) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def measured(call, *arguments):
    """A product measurement, whose MeasurementError becomes a PlotError."""
    try:
        return call(*arguments)
    except MeasurementError as error:
        raise PlotError(str(error)) from error


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(out, bench, corner, at=None, cores=2):
    """One signoff sim over a bench, logged beside its folder.

    Exit 1 only says that a row missed its limit or a run gave no value, and the
    readers find any value that is missing, so only a higher code stops here.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--out", str(out)]
    if at:
        name, points = at
        command += ["--at", f"{name}=" + ",".join(f"{point:g}" for point in points)]
    log = Path(f"{out}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    print(" ".join(command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode not in (0, 1):
        raise PlotError(f"signoff sim exited with {result.returncode}; see {log}")


def runs_of(runs):
    return {
        "drive": {corner: runs / f"drive_{corner}" for corner in CORNERS},
        "supply": runs / "supply_tt",
        "wakeup": runs / "wakeup_tt",
    }


def make_runs(runs, cores):
    folders = runs_of(runs)
    for corner in CORNERS:
        simulate(folders["drive"][corner], "psat", corner, ("pin_dbm", DRIVES_DBM), cores)
    simulate(folders["supply"], "psat", "tt", ("vddpa", SUPPLIES_V), cores)
    simulate(folders["wakeup"], "wakeup", "tt", cores=1)


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def figure(width=6.4, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt, width, height


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_drive(folders, doc, limits):
    curves = {}
    for corner in CORNERS:
        rows = read_values(folders["drive"][corner] / "spec" / "values.csv")
        pout, kinds = sweep(rows, "psat", corner, "pin_dbm", DRIVES_DBM)
        pae, _ = sweep(rows, "pae", corner, "pin_dbm", DRIVES_DBM)
        cpu = sum(cpu_seconds(run_folder(folders["drive"][corner], "psat", corner, "pin_dbm", point))
                  for point in DRIVES_DBM)
        curves[corner] = (pout, pae)
        print(f"drive {corner}: Pout {', '.join(f'{v:.2f}' for v in pout)} dBm; "
              f"PAE {', '.join(f'{v:.2f}' for v in pae)} %; netlist {'/'.join(sorted(kinds))}; cpu {cpu:.0f} s")

    plt, width, height = figure()
    fig, (left, right) = plt.subplots(1, 2, figsize=(width, height))
    for corner, (pout, pae) in curves.items():
        left.plot(DRIVES_DBM, pout, marker="o", markersize=3, label=corner)
        right.plot(DRIVES_DBM, pae, marker="o", markersize=3, label=corner)
    for axis, limit, label in ((left, limits["psat"][0], "Pout (dBm)"), (right, limits["pae"][0], "PAE (%)")):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.axvline(RATED_DBM, color="grey", linestyle=":", linewidth=0.8)
        axis.set_xlabel("Available drive (dBm)")
        axis.set_ylabel(label)
    left.legend(loc="lower right")
    save(plt, fig, doc / "pout_pae_drive.png")


def plot_supply(folders, doc, limits):
    rows = read_values(folders["supply"] / "spec" / "values.csv")
    pout, kinds = sweep(rows, "psat", "tt", "vddpa", SUPPLIES_V)
    pae, _ = sweep(rows, "pae", "tt", "vddpa", SUPPLIES_V)
    cpu = sum(cpu_seconds(run_folder(folders["supply"], "psat", "tt", "vddpa", point)) for point in SUPPLIES_V)
    print(f"supply tt: Pout {', '.join(f'{v:.2f}' for v in pout)} dBm; "
          f"PAE {', '.join(f'{v:.2f}' for v in pae)} %; netlist {'/'.join(sorted(kinds))}; cpu {cpu:.0f} s")

    plt, width, height = figure(6.4, 3.0)
    fig, (left, right) = plt.subplots(1, 2, figsize=(width, height))
    left.plot(SUPPLIES_V, pout, marker="o", markersize=3, label="tt")
    right.plot(SUPPLIES_V, pae, marker="o", markersize=3, label="tt")
    for axis, limit, label in ((left, limits["psat"][0], "Pout (dBm)"), (right, limits["pae"][0], "PAE (%)")):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.set_xticks(SUPPLIES_V)
        axis.set_xlabel("VDDPA (V)")
        axis.set_ylabel(label)
    left.legend(loc="lower right")
    save(plt, fig, doc / "pout_supply.png")


def plot_split(folders, doc):
    folder = run_folder(folders["drive"]["tt"], "psat", "tt", "pin_dbm", RATED_DBM)
    time, v = measured(read_wrdata, folder / "psat.dat",
                       ["rfout", "rfsrc", "vddpa", "ipa", "vdd", "idd", "d", "mid"])
    stop = time[-1]
    ratio = measured(split_ratio, time, v["d"], v["mid"], stop - WINDOW_PERIODS / CARRIER, stop)
    start = stop - SPLIT_PERIODS / CARRIER
    inside = time >= start
    phase = 360 * CARRIER * (time[inside] - start)
    upper = np.abs(v["d"][inside] - v["mid"][inside])
    lower = np.abs(v["mid"][inside])
    print(f"split tt: ratio {ratio:.3f} over the last {WINDOW_PERIODS} periods")

    plt, width, height = figure(4.8, 3.2)
    fig, axis = plt.subplots(figsize=(width, height))
    axis.plot(phase, upper, label="|V(D) - V(MID)| (M2)")
    axis.plot(phase, lower, label="|V(MID)| (M1)")
    axis.set_xlabel("Phase over the last two periods (deg)")
    axis.set_ylabel("Voltage (V)")
    axis.set_xticks(np.arange(0, 360 * SPLIT_PERIODS + 1, 90))
    axis.set_title(f"split {ratio:.3f}", fontsize=9)
    axis.set_ylim(0, 1.3 * float(max(upper.max(), lower.max())))
    axis.legend(loc="upper center", ncol=2)
    save(plt, fig, doc / "split.png")


def wakeup_curve(time, rfout, enable):
    """Output power envelope, the EN edges and each burst's wake-up in seconds."""
    rises = measured(edges, time, enable, True)
    falls = measured(edges, time, enable, False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise PlotError(f"expected burst, gap, burst; found rising {rises} and falling {falls}")
    first, _ = measured(burst_wakeup, time, rfout, rises[0], falls[0])
    second, _ = measured(burst_wakeup, time, rfout, rises[1], time[-1])
    centres, amplitudes = measured(envelope, time, rfout, CARRIER, time[0], time[-1], 1)
    with np.errstate(divide="ignore"):
        dbm = 10 * np.log10(np.maximum(amplitudes, 1e-30) ** 2 / 100 / 1e-3)
    return centres, np.maximum(dbm, FLOOR_DBM), rises, (first, second)


def plot_wakeup(folders, doc):
    folder = run_folder(folders["wakeup"], "wakeup", "tt")
    time, v = measured(read_wrdata, folder / "wakeup.dat", ["rfout", "en"])
    centres, dbm, rises, wakeups = wakeup_curve(time, v["rfout"], v["en"])
    print(f"wakeup tt: first burst {1e9 * wakeups[0]:.2f} ns, measured burst {1e9 * wakeups[1]:.2f} ns; "
          f"cpu {cpu_seconds(folder):.0f} s")

    plt, width, height = figure(6.4, 3.2)
    fig, axis = plt.subplots(figsize=(width, height))
    axis.plot(1e9 * centres, dbm, color="C0", linewidth=1, label="Pout, one-period DFT")
    for rise, wakeup, name in zip(rises, wakeups, ("first burst", "measured burst")):
        axis.axvline(1e9 * rise, color="grey", linestyle=":", linewidth=0.8)
        axis.axvline(1e9 * (rise + wakeup), color="C3", linestyle="--", linewidth=0.8)
        axis.annotate(f"{name}\n{1e9 * wakeup:.2f} ns", (1e9 * (rise + wakeup), FLOOR_DBM + 4),
                      xytext=(4, 0), textcoords="offset points", fontsize=8)
    other = axis.twinx()
    other.plot(1e9 * time, v["en"], color="C2", linewidth=0.8)
    other.set_ylabel("EN (V)", color="C2")
    other.set_ylim(-0.1, 4 * max(float(np.max(v["en"])), 0.1))
    other.grid(False)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("Pout (dBm)")
    axis.set_ylim(FLOOR_DBM, None)
    save(plt, fig, doc / "wakeup.png")


def plot_trip(report_path, doc, limits):
    read_report(report_path)
    samples = trip_samples(Path(report_path).parent / "spec", CORNERS)

    plt, width, height = figure(4.8, 3.2)
    fig, axis = plt.subplots(figsize=(width, height))
    for index, (corner, found) in enumerate(samples.items()):
        values = np.array([value for value in found.values() if value is not None])
        missing = len(found) - len(values)
        print(f"trip {corner}: {len(values)} of {len(found)} samples with a value"
              + (f", {values.min():.2f} to {values.max():.2f} dBm" if len(values) else ""))
        if len(values):
            axis.plot(np.full(len(values), index), values, "o", markersize=4, alpha=0.7)
        if len(values) > 1:
            mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
            axis.errorbar(index + 0.25, mean, yerr=3 * sigma, fmt="_", color="k", capsize=3)
        if missing:
            axis.annotate(f"{missing} without\na value", (index, limits["trip"][0] + 0.2),
                          ha="center", fontsize=7)
    for limit in limits["trip"]:
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(samples)), list(samples))
    axis.set_ylabel("Trip point (dBm output)")
    save(plt, fig, doc / "trip.png")


PLOTS = {
    "drive":  lambda folders, options: plot_drive(folders, options.doc, read_limits(ROOT / LIMITS, ["psat", "pae"])),
    "supply": lambda folders, options: plot_supply(folders, options.doc, read_limits(ROOT / LIMITS, ["psat", "pae"])),
    "split":  lambda folders, options: plot_split(folders, options.doc),
    "wakeup": lambda folders, options: plot_wakeup(folders, options.doc),
    "trip":   lambda folders, options: plot_trip(options.report, options.doc, read_limits(ROOT / LIMITS, ["trip"])),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves of RIDSPA")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "plots")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--report", type=Path, default=ROOT / REPORT)
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in --runs")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}")
    options = parser.parse_args(argv)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; expected some of {', '.join(PLOTS)}")
    options.runs = options.runs.resolve()

    folders = runs_of(options.runs)
    if not options.reuse:
        try:
            make_runs(options.runs, options.cores)
        except PlotError as error:
            print(f"plots: error: {error}", file=sys.stderr)
            return 1

    failed = []
    for name in options.plots or list(PLOTS):
        try:
            PLOTS[name](folders, options)
        except PlotError as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
