#!/usr/bin/env python3
# =============================================================================
# model_envelope.py   enable envelope and detector fit of the model
# =============================================================================
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import CARRIER, COMPARISON_PERIODS, DECK, OSDI, Transistors, model_card  # noqa: E402
from ridspa import MeasurementError                                  # noqa: E402
from ridspa.modelfit import Setting, drive_volts                    # noqa: E402
from ridspa.shared import Session                                    # noqa: E402
from ridspa.waveform import carrier_free_mean, crossing, envelope, mean_over, read_wrdata  # noqa: E402

DETECTOR_DRIVES_DBM = (-30.0, -25.0, -20.0, -10.0, 0.0)
VDD_STEP = 0.12
STATIC_STOP = "2.5n"
IDLE_STOP = "1.5n"
IDLE_WINDOW = 0.5e-9
RECORD_STOP = 16e-9
ENVELOPE_PERIODS = 3
FLOOR_DB = -40.0
VOLTS_PER_UNIT = 0.01
HOLD_CAP = 200e-15

DETECTOR_ON = {"pa_start": 1, "pa_burst": 1, "pa_end": 1, "det_start": 1, "det_burst": 1}
DETECTOR_OFF = {"pa_start": 1, "pa_burst": 1, "pa_end": 1, "det_start": 0, "det_burst": 0}
IDLE_DETECTOR_ON = {"pa_start": 0, "pa_burst": 0, "pa_end": 0, "det_start": 1, "det_burst": 1}
IDLE_DETECTOR_OFF = {"pa_start": 0, "pa_burst": 0, "pa_end": 0, "det_start": 0, "det_burst": 0}
BURST = {"pa_start": 0, "pa_burst": 1, "pa_end": 0, "det_start": 0, "det_burst": 1}

# Fitted in log space, so every time constant and level stays positive
DYNAMIC = ("tau_supply_on", "tau_supply_off", "tau_bias_on", "tau_bias_off", "tau_output",
           "r_rise", "i_sink", "vref_kick", "tau_kick_rise", "tau_kick_fall", "tau_detector")
START = {"tau_supply_on": 1.0e-9, "tau_supply_off": 0.3e-9, "tau_bias_on": 1.5e-9, "tau_bias_off": 1.0e-9,
         "tau_output": 0.3e-9, "r_rise": 1.5e3, "i_sink": 12e-6, "vref_kick": 0.5,
         "tau_kick_rise": 0.3e-9, "tau_kick_fall": 1.5e-9, "tau_detector": 0.5e-9}

MODEL_DECK = """* RIDSPA envelope fit: the model against one transistor burst record
{card}
vpa  vddpa_source 0  {vddpa}
lpa  vddpa_source vddpa_feed 200p
rpa  vddpa_feed vddpa 0.3
vdd  vdd_source 0  {vdd}
ldd  vdd_source vdd_feed 200p
rdd  vdd_feed vdd 0.3
vrf  rfin 0  {drive:.6f}
ven  pa_on 0  pwl(0 0 {pa_rise:.4e} 0 {pa_rise_end:.4e} {vdd} {pa_fall:.4e} {vdd} {pa_fall_end:.4e} 0)
vdt  det_on 0  pwl(0 0 {det_rise:.4e} 0 {det_rise_end:.4e} {vdd})
rl   rfout 0  50
n1   rfin rfout vddpa vdd 0 pa_on det_on vdet vref fitted
.control
pre_osdi {osdi}
tran 5p {stop} 0 20p
wrdata {data} v(rfout) v(vdet) v(vref) i(vpa)
.endc
.end
"""


# -----------------------------------------------------------------------------
# Transistor records
# -----------------------------------------------------------------------------

def window_means(transistors, names):
    time, vectors, start, end = transistors.window
    return [mean_over(time, vectors[name], start, end) for name in names]


def idle(transistors, setting, controls):
    time, vectors = transistors.run(setting, IDLE_STOP, controls)
    end = time[-1]
    start = end - IDLE_WINDOW
    return (mean_over(time, vectors["vdet"], start, end), mean_over(time, vectors["vref"], start, end),
            -carrier_free_mean(time, vectors["idd"], start, end, 1 / CARRIER))


def detector_points(transistors, vddpa, vdd):
    amplitudes, levels, references = [], [], []
    for drive in DETECTOR_DRIVES_DBM:
        reading = transistors.settled(Setting(drive, vddpa, vdd), STATIC_STOP, COMPARISON_PERIODS, DETECTOR_ON)
        vdet, vref = window_means(transistors, ["vdet", "vref"])
        amplitudes.append(math.sqrt(100 * 1e-3 * 10 ** (reading.pout_dbm / 10)))
        levels.append(vdet)
        references.append(vref)
        print(f"detector: output {reading.pout_dbm:7.3f} dBm, VDET {vdet:.4f} V, VREF {vref:.4f} V")
    return np.array(amplitudes), np.array(levels), np.array(references)


def follower(amplitudes, idle_level, gain, knee):
    """Settled VDET against the output envelope, square-law low and linear high."""
    return idle_level + np.sqrt((gain * np.asarray(amplitudes)) ** 2 + knee ** 2) - knee


def detector_curve(amplitudes, levels, idle_level):
    def residuals(vector):
        gain, knee = vector
        return follower(amplitudes, idle_level, gain, knee) - levels

    result = least_squares(residuals, [0.6, 0.2], bounds=([0.05, 0.01], [2.0, 2.0]))
    if not result.success:
        raise MeasurementError(f"the detector fit did not converge: {result.message}")
    return {"vdet_gain": float(result.x[0]), "vdet_knee": float(result.x[1])}


def zero_crossing_dbm(amplitudes, difference):
    """Output power at which VDET - VREF first rises through zero, by interpolation."""
    output = 10 * np.log10(np.asarray(amplitudes) ** 2 / 100 / 1e-3)
    for index in range(1, len(output)):
        if difference[index - 1] < 0 <= difference[index]:
            fraction = -difference[index - 1] / (difference[index] - difference[index - 1])
            return float(output[index - 1] + fraction * (output[index] - output[index - 1]))
    raise MeasurementError("VDET - VREF does not rise through zero over the detector drives")


# -----------------------------------------------------------------------------
# Envelope fit against the burst record
# -----------------------------------------------------------------------------

class Record:
    """The transistor burst record, reduced to what the fit compares."""

    def __init__(self, time, vectors, supply):
        threshold = 0.5 * supply
        self.pa_rise = crossing(time, vectors["pa_on"], threshold, rising=True)
        self.pa_fall = crossing(time, vectors["pa_on"], threshold, rising=False, after=self.pa_rise)
        self.det_rise = crossing(time, vectors["det_on"], threshold, rising=True)
        self.centres, amplitudes = envelope(time, vectors["rfout"], CARRIER, 0.0, time[-1], ENVELOPE_PERIODS)
        half = ENVELOPE_PERIODS / CARRIER / 2
        self.vdet = np.array([mean_over(time, vectors["vdet"], centre - half, centre + half)
                              for centre in self.centres])
        self.vref = np.array([mean_over(time, vectors["vref"], centre - half, centre + half)
                              for centre in self.centres])
        self.ipa = np.array([-mean_over(time, vectors["ipa"], centre - half, centre + half)
                             for centre in self.centres])
        self.output_db = relative_db(self.centres, amplitudes, self.pa_fall)

    def residuals(self, centres, amplitude, vdet, vref, ipa):
        """Output in dB, VDET rise and fall, VREF, and the VDDPA current's fall.

        The VDDPA current is compared only after the burst, because the
        bypass charge at the enable edge is not part of the model.
        """
        on = (self.centres > self.pa_rise) & (self.centres < self.pa_fall)
        after = self.centres >= self.pa_fall
        output = relative_db(centres, amplitude, self.pa_fall) - self.output_db
        rise = (normalised(vdet, on) - normalised(self.vdet, on))[on] / 0.1
        fall_model = vdet[after] - np.interp(self.pa_fall, centres, vdet)
        fall_record = self.vdet[after] - np.interp(self.pa_fall, self.centres, self.vdet)
        current = (falling(centres, ipa, self.pa_fall) - falling(self.centres, self.ipa, self.pa_fall))[after]
        return np.concatenate([output, rise, (fall_model - fall_record) / VOLTS_PER_UNIT,
                               (vref - self.vref)[on] / VOLTS_PER_UNIT, current / 0.1])


def relative_db(centres, amplitudes, before):
    """Envelope in dB against its level just before the burst ends, floored."""
    settled = np.mean(amplitudes[(centres > before - 1e-9) & (centres < before)])
    ratio = np.maximum(np.asarray(amplitudes) / settled, 10 ** (FLOOR_DB / 20))
    return 20 * np.log10(ratio)


def falling(centres, current, edge):
    """Current against its level just before the burst ends."""
    return current / np.interp(edge, centres, current)


def normalised(values, inside):
    part = values[inside]
    return (values - part[0]) / (np.max(part) - part[0])


def model_record(folder, record, params, setting):
    data = folder / "envelope_model.dat"
    data.unlink(missing_ok=True)
    deck = folder / "envelope_model.sp"
    deck.write_text(MODEL_DECK.format(
        card=model_card(params, (setting.vddpa, setting.vdd)), vddpa=setting.vddpa, vdd=setting.vdd,
        drive=drive_volts(setting.drive_dbm), pa_rise=record.pa_rise - 10e-12, pa_rise_end=record.pa_rise + 10e-12,
        pa_fall=record.pa_fall - 10e-12, pa_fall_end=record.pa_fall + 10e-12, det_rise=record.det_rise - 10e-12,
        det_rise_end=record.det_rise + 10e-12, osdi=OSDI, stop=RECORD_STOP, data=data))
    with open(folder / "envelope_model.log", "w") as log:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    time, vectors = read_wrdata(data, ["rfout", "vdet", "vref", "ipa"])
    return (record.centres, *(np.interp(record.centres, time, vectors[name]) for name in ("rfout", "vdet", "vref")),
            -np.interp(record.centres, time, vectors["ipa"]))


def fit_envelope(folder, record, fixed, setting):
    def residuals(vector):
        params = {**fixed, **dict(zip(DYNAMIC, np.exp(vector)))}
        return record.residuals(*model_record(folder, record, params, setting))

    start = np.log([START[name] for name in DYNAMIC])
    result = least_squares(residuals, start, diff_step=0.02, max_nfev=60 * len(DYNAMIC))
    params = dict(zip(DYNAMIC, (float(value) for value in np.exp(result.x))))
    return params, float(np.sqrt(np.mean(result.fun ** 2)))


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench(session, folder, vddpa, vdd, fixed):
    transistors = Transistors(session, folder)
    rated = Setting(0.0, vddpa, vdd)

    vdet_off, _, idd_off = idle(transistors, rated, IDLE_DETECTOR_OFF)
    vdet_idle, _, idd_on = idle(transistors, rated, IDLE_DETECTOR_ON)
    amplitudes, levels, references = detector_points(transistors, vddpa, vdd)
    detector = detector_curve(amplitudes, levels, vdet_idle)
    vref_idle = float(np.mean(references))

    references_vdd = []
    for supply in (vdd - VDD_STEP, vdd + VDD_STEP):
        transistors.settled(Setting(-20.0, vddpa, supply), STATIC_STOP, COMPARISON_PERIODS, DETECTOR_ON)
        references_vdd.append(window_means(transistors, ["vref"])[0])
    vref_vdd = (references_vdd[1] - references_vdd[0]) / (2 * VDD_STEP)

    transistors.settled(rated, STATIC_STOP, COMPARISON_PERIODS, DETECTOR_OFF)
    vdet_low, vref_off = window_means(transistors, ["vdet", "vref"])
    detector_on = float(follower(amplitudes[-1], vdet_idle, detector["vdet_gain"], detector["vdet_knee"]))
    params = {**fixed, **detector, "vdet_idle": vdet_idle, "vdet_off": vdet_off, "vref_idle": vref_idle,
              "vref_vdd": vref_vdd, "vref_off": vref_off, "vdet_off_drop": detector_on - vdet_low - vdet_off,
              "idd_detector": idd_on - idd_off, "c_hold": HOLD_CAP}

    time, vectors = transistors.run(rated, f"{RECORD_STOP}", BURST)
    record = Record(time, vectors, vdd)
    dynamic, error = fit_envelope(folder, record, params, rated)
    params.update(dynamic)

    print(model_card(params, (vddpa, vdd)), end="")
    print(f"envelope_fit_rms = {error:.4f}")
    print(f"trip_static_dbm = {zero_crossing_dbm(amplitudes, levels - references):.3f}")
    for amplitude, level in zip(amplitudes, levels):
        fitted = float(follower(amplitude, vdet_idle, detector["vdet_gain"], detector["vdet_knee"]))
        print(f"detector fit: envelope {amplitude:.4f} V, VDET {level:.4f} V, fitted {fitted:.4f} V")
    for name, value in params.items():
        if name not in fixed:
            print(f"fit_{name} = {value:.5g}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddpa = float(os.environ["SIGNOFF_VDDPA"])
    except (KeyError, ValueError) as error:
        print(f"model_envelope: error: environment: {error}", file=sys.stderr)
        return 2

    # The static part of the card is the model's own tt default
    fixed = {}
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = folder / "model_fit.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, stdcells=stdcells, root=ROOT))

    session = Session(folder / "model_ngspice.log")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    try:
        for setting in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue"):
            session.command(setting)
        for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            session.command(f"osdi {osdi / model}.osdi")
        session.command(f"source {deck}")
        bench(session, folder, vddpa, vdd, fixed)
    except MeasurementError as error:
        print(f"model_envelope: error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
