#!/usr/bin/env python3
# =============================================================================
# burst.py   radar frame on the envelope model
# =============================================================================
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ridspa import MeasurementError                                  # noqa: E402
from ridspa.modelfit import drive_volts, output_dbm                  # noqa: E402
from ridspa.waveform import crossing, read_wrdata                    # noqa: E402

OSDI = ROOT / "build" / "model" / "ridspa_model.osdi"

CHIRPS = 64
CHIRP_ON = 51.2e-6
CHIRP_GAP = 12.8e-6
LEAD = 2e-6
EDGE = 50e-12
DRIVE_DBM = 0.0
SETTLED_WINDOW = 1e-6
SUPPLY_ENDS = [(1.3, 1.08), (1.3, 1.32), (1.5, 1.08), (1.5, 1.32)]

DECK = """* RIDSPA burst: one radar frame of {chirps} chirps on the envelope model
.model ridspa ridspa_model
vpa    vddpa_source 0  {vddpa}
lpa    vddpa_source vddpa_feed  200p
rpa    vddpa_feed   vddpa       0.3
vdd    vdd_source   0  {vdd}
ldd    vdd_source   vdd_feed    200p
rdd    vdd_feed     vdd         0.3
vrf    rfin 0  {drive:.6f}
ven    pa_on 0  pwl({enable})
rload  rfout 0  50
n1     rfin rfout vddpa vdd 0 pa_on 0 vdet vref ridspa
.options method=gear
.control
pre_osdi {osdi}
set numdgt=12
tran 1n {stop} 0 {max_step}
wrdata {data} v(rfout) v(pa_on) i(vpa) i(vdd)
.endc
.end
"""


# Flat points after each edge are breakpoints, so the solver resolves the
# nanosecond wake-up inside a frame stepped in tenths of a microsecond.
RESOLVE_AFTER_EDGE = (0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 3.5e-9, 4e-9, 4.5e-9, 5e-9,
                      6e-9, 7e-9, 8e-9, 10e-9, 15e-9, 20e-9, 50e-9, 100e-9)


def enable_points(vdd):
    points = [(0.0, 0.0)]
    for chirp in range(CHIRPS):
        start = LEAD + chirp * (CHIRP_ON + CHIRP_GAP)
        stop = start + CHIRP_ON
        points += [(start, 0.0), (start + EDGE, vdd)]
        points += [(start + EDGE + delay, vdd) for delay in RESOLVE_AFTER_EDGE]
        points += [(stop, vdd), (stop + EDGE, 0.0)]
        points += [(stop + EDGE + delay, 0.0) for delay in RESOLVE_AFTER_EDGE]
    return " ".join(f"{time:.9e} {level:g}" for time, level in points)


def frame_length():
    return LEAD + CHIRPS * (CHIRP_ON + CHIRP_GAP)


def simulate(folder, vddpa, vdd):
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing; make model builds it")
    name = f"burst_{vddpa:.2f}_{vdd:.2f}"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(chirps=CHIRPS, vddpa=vddpa, vdd=vdd, drive=drive_volts(DRIVE_DBM),
                                enable=enable_points(vdd), osdi=OSDI, stop=f"{frame_length():.6e}",
                                max_step=f"{CHIRP_GAP / 20:.3e}", data=data))
    with open(folder / f"{name}.log", "w") as log:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return read_wrdata(data, ["rfout", "pa_on", "ipa", "idd"])


def bursts(time, rfout, pa_on, vdd):
    """Settled output in dBm and wake-up to within 1 dB for every burst."""
    rises, falls = [], []
    after = None
    for _ in range(CHIRPS):
        rise = crossing(time, pa_on, 0.5 * vdd, rising=True, after=after)
        fall = crossing(time, pa_on, 0.5 * vdd, rising=False, after=rise)
        rises.append(rise)
        falls.append(fall)
        after = fall
    results = []
    for rise, fall in zip(rises, falls):
        inside = (time >= fall - SETTLED_WINDOW) & (time <= fall)
        settled = float(np.mean(rfout[inside]))
        band = settled * 10 ** (-1 / 20)
        wake = crossing(time, rfout, band, rising=True, after=rise) - rise
        results.append((output_dbm(settled), wake))
    return results


def frame_mean(time, value):
    """Mean over the 64 chirp periods, from the first PA_ON edge to the end."""
    inside = time >= LEAD
    return float(np.trapezoid(value[inside], time[inside]) / (time[-1] - LEAD))


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (early, frame) = plt.subplots(1, 2, figsize=(7.0, 2.6), dpi=110)
    for (vddpa, vdd), (time, vectors, results) in records.items():
        label = f"VDDPA {vddpa} V, VDD {vdd} V"
        start = LEAD - 2e-9
        window = (time >= start) & (time <= LEAD + 12e-9)
        power = 10 * np.log10(np.maximum(vectors["rfout"][window], 1e-4) ** 2 / 100 / 1e-3)
        early.plot(1e9 * (time[window] - LEAD), power, label=label)
        frame.plot(range(1, CHIRPS + 1), [result[0] for result in results], marker=".", label=label)
    early.set_xlabel("time from PA_ON (ns)")
    early.set_ylabel("output (dBm)")
    early.set_ylim(-10, 15)
    frame.set_xlabel("chirp")
    frame.set_ylabel("settled output (dBm)")
    frame.legend(fontsize=6)
    for axes in (early, frame):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="radar frame on the envelope model")
    parser.add_argument("--folder", default=str(ROOT / "build" / "burst"))
    parser.add_argument("--picture", default=str(ROOT / "doc" / "burst.png"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    print(f"frame: {CHIRPS} chirps of {1e6 * CHIRP_ON:g} us on and {1e6 * CHIRP_GAP:g} us off, "
          f"{1e3 * (frame_length() - LEAD):.3f} ms after a {1e6 * LEAD:g} us lead, "
          f"drive {DRIVE_DBM:g} dBm present throughout")
    records = {}
    try:
        for vddpa, vdd in SUPPLY_ENDS:
            time, vectors = simulate(folder, vddpa, vdd)
            results = bursts(time, vectors["rfout"], vectors["pa_on"], vdd)
            records[(vddpa, vdd)] = (time, vectors, results)
            ipa = -frame_mean(time, vectors["ipa"])
            idd = -frame_mean(time, vectors["idd"])
            energy = (ipa * vddpa + idd * vdd) * (time[-1] - LEAD)
            outputs = [result[0] for result in results]
            wakes = [result[1] for result in results]
            print(f"\nVDDPA {vddpa:.2f} V, VDD {vdd:.2f} V")
            print("chirp  output (dBm)  wake-up (ns)")
            for index, (output, wake) in enumerate(results, start=1):
                print(f"{index:5d}  {output:12.3f}  {1e9 * wake:12.3f}")
            print(f"output_min_dbm = {min(outputs):.3f}")
            print(f"output_max_dbm = {max(outputs):.3f}")
            print(f"wakeup_max_ns = {1e9 * max(wakes):.3f}")
            print(f"energy_per_frame_uj = {1e6 * energy:.3f}")
            print(f"mean_current_vddpa_ma = {1e3 * ipa:.4f}")
            print(f"mean_current_vdd_ma = {1e3 * idd:.4f}")
    except MeasurementError as error:
        print(f"burst: error: {error}", file=sys.stderr)
        return 1

    plot(records, arguments.picture)
    print(f"\npicture: {arguments.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
