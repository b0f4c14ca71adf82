# =============================================================================
# test_modelfit.py   envelope model fit, comparison and bench
# =============================================================================
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ridspa import MeasurementError
from ridspa.modelfit import (COMPRESSION, CURRENTS, Reading, Setting, compression, drive_term,
                             drive_volts, fit_compression, fit_currents, fit_worst, output_dbm, plan,
                             psat_error_db)

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

NOMINAL = (1.4, 1.2)
KNOWN = {"gain": 20.0, "gain_vdd": 1.0, "vsat": 1.35, "vsat_vddpa": 0.9, "sharpness": 0.9}
KNOWN_CURRENTS = {"ipa_idle": 25e-3, "ipa_vddpa": 18e-3, "ipa_output": 3e-3,
                  "idd_idle": 24e-3, "idd_vdd": 19e-3, "idd_drive": 16e-3}
FEED_OHMS = 0.3


def known_reading(setting, params=KNOWN, currents=KNOWN_CURRENTS):
    """What a part that follows the model exactly reads at its pins."""
    drive = drive_volts(setting.drive_dbm)
    vddpa, vdd = setting.vddpa - 0.01, setting.vdd - 0.008
    out = float(compression(drive, vddpa, vdd, params, NOMINAL))
    ipa = currents["ipa_idle"] + currents["ipa_vddpa"] * (vddpa - NOMINAL[0]) + currents["ipa_output"] * out ** 2
    idd = (currents["idd_idle"] + currents["idd_vdd"] * (vdd - NOMINAL[1])
           + currents["idd_drive"] * float(drive_term(drive)))
    return Reading(setting, output_dbm(out), vddpa, vdd, ipa, idd)


# -----------------------------------------------------------------------------
# Units and curve
# -----------------------------------------------------------------------------

def test_drive_and_output_units():
    assert drive_volts(0.0) == pytest.approx(0.3162, abs=1e-4)
    assert drive_volts(10.0) == pytest.approx(1.0, abs=1e-9)
    # Pout = V^2 / 100 for the peak envelope across 50 ohm
    assert output_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert output_dbm(math.sqrt(2.0)) == pytest.approx(13.0103, abs=1e-3)


def test_compression_known_points():
    params = {"gain": 4.0, "gain_vdd": 0.0, "vsat": 1.0, "vsat_vddpa": 1.0, "sharpness": 1.0}
    assert float(compression(0.25, 1.4, 1.2, params, NOMINAL)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    # Saturation scales with VDDPA about its nominal value
    assert float(compression(10.0, 1.9, 1.2, params, NOMINAL)) == pytest.approx(1.5, rel=1e-3)
    assert float(compression(1e-4, 1.4, 1.2, params, NOMINAL)) == pytest.approx(4e-4, rel=1e-6)
    params["gain_vdd"] = 0.5
    assert float(compression(1e-4, 1.4, 1.4, params, NOMINAL)) == pytest.approx(4.4e-4, rel=1e-6)


# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

def test_plan_compares_at_the_rated_drive_and_the_corner_supplies():
    fit, comparison = plan(1.3, 1.08)
    assert comparison == Setting(0.0, 1.3, 1.08)
    assert all(setting.drive_dbm != comparison.drive_dbm for setting in fit)
    assert all(setting.vddpa != comparison.vddpa and setting.vdd != comparison.vdd for setting in fit)
    assert len({setting.drive_dbm for setting in fit}) >= 2
    assert len({(setting.vddpa, setting.vdd) for setting in fit}) == 4
    assert min(setting.drive_dbm for setting in fit) < comparison.drive_dbm < max(s.drive_dbm for s in fit)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_fit_recovers_a_known_part():
    fit, comparison = plan(*NOMINAL)
    readings = [known_reading(setting) for setting in fit]
    params = fit_compression(readings, NOMINAL)
    for name in COMPRESSION:
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-3, abs=1e-4), name
    reference = known_reading(comparison)
    predicted = output_dbm(float(compression(drive_volts(0.0), reference.vddpa, reference.vdd, params, NOMINAL)))
    assert predicted == pytest.approx(reference.pout_dbm, abs=0.005)

    currents = fit_currents(readings, params, NOMINAL)
    for name in CURRENTS:
        assert currents[name] == pytest.approx(KNOWN_CURRENTS[name], rel=1e-3), name


def test_fit_refuses_too_few_or_broken_readings():
    fit, _ = plan(*NOMINAL)
    readings = [known_reading(setting) for setting in fit]
    with pytest.raises(MeasurementError):
        fit_compression(readings[:4], NOMINAL)
    broken = readings[:-1] + [Reading(fit[-1], float("nan"), 1.4, 1.2, 0.03, 0.03)]
    with pytest.raises(MeasurementError):
        fit_compression(broken, NOMINAL)
    one_drive = [known_reading(Setting(-3.0, setting.vddpa, setting.vdd)) for setting in fit]
    with pytest.raises(MeasurementError):
        fit_compression(one_drive, NOMINAL)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_psat_error_is_a_magnitude():
    assert psat_error_db(12.3, 12.0) == pytest.approx(0.3)
    assert psat_error_db(12.0, 12.3) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        psat_error_db(float("nan"), 12.0)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_worst_takes_the_largest_error(order):
    settings = [Setting(-12.0, 1.3, 1.14), Setting(4.0, 1.5, 1.26)][::order]
    model = {settings[0]: 10.0, settings[1]: 12.0}
    transistors = {settings[0]: 10.1, settings[1]: 12.4}
    setting, error = fit_worst(model, transistors)
    assert setting == settings[1]
    assert error == pytest.approx(0.4)
    with pytest.raises(MeasurementError):
        fit_worst(model, {settings[0]: 10.1})


# -----------------------------------------------------------------------------
# Bench, on a stand-in simulator and the compiled model
# -----------------------------------------------------------------------------

class StandIn:
    """Answers the bench's commands with the settled waveforms of a known part."""

    def __init__(self, garble=False):
        self.values = {}
        self.runs = []
        self.garble = garble

    def command(self, text):
        match = re.match(r"alterparam (\w+)=(\S+)", text)
        if match:
            self.values[match.group(1)] = float(match.group(2))
        match = re.match(r"tran \S+ (\S+)n", text)
        if match:
            self.stop = float(match.group(1)) * 1e-9
        if text.startswith("wrdata"):
            self.write(Path(text.split()[1]))
        return []

    def write(self, path):
        setting = Setting(self.values["pin_dbm"], self.values["vddpa"], self.values["vdd"])
        self.runs.append((setting, self.stop))
        reading = known_reading(setting)
        time = np.arange(0.0, self.stop, 1e-12)
        phase = 2 * np.pi * model_bench.CARRIER * time
        amplitude = math.sqrt(100 * 1e-3 * 10 ** (reading.pout_dbm / 10))
        flat = np.ones_like(time)
        vectors = [amplitude * np.sin(phase), 2 * drive_volts(setting.drive_dbm) * np.sin(phase),
                   reading.vddpa * flat, -reading.ipa * flat, reading.vdd * flat, -reading.idd * flat,
                   setting.vddpa * flat, setting.vdd * flat, 0.3 * flat, 0.2 * flat, setting.vdd * flat, 0 * flat]
        columns = []
        for vector in vectors:
            columns += [time, vector]
        np.savetxt(path, np.column_stack(columns))
        if self.garble:
            with open(path, "a") as handle:
                handle.write("1e-9 0.5 garbled\n")


def test_bench_agrees_with_a_part_of_the_model_family(tmp_path):
    standin = StandIn()
    figures, params = model_bench.bench(standin, tmp_path, *NOMINAL)
    fit, comparison = plan(*NOMINAL)
    ran = [(run[0].drive_dbm, run[0].vddpa, run[0].vdd) for run in standin.runs]
    wanted = [(setting.drive_dbm, setting.vddpa, setting.vdd) for setting in fit + [comparison]]
    assert np.allclose(ran, wanted, atol=1e-6)
    assert [run[1] for run in standin.runs[:-1]] == [2.5e-9] * len(fit)
    assert standin.runs[-1][1] == pytest.approx(4e-9)

    # The 1 ps grid of the stand-in reads about 0.02 dB low
    assert figures["psat_transistor_dbm"] == pytest.approx(known_reading(comparison).pout_dbm, abs=0.03)
    assert figures["psat_error_db"] < 0.02
    assert figures["fit_worst_db"] < 0.02
    assert figures["pdc_model_mw"] == pytest.approx(figures["pdc_transistor_mw"], rel=0.01)
    for name in COMPRESSION:
        assert params[name] == pytest.approx(KNOWN[name], rel=0.01, abs=1e-3), name


def test_bench_finds_a_model_that_misses(tmp_path):
    # A part whose output at the rated drive alone is 0.4 dB high
    fit, comparison = plan(*NOMINAL)

    class Off(StandIn):
        def write(self, path):
            super().write(path)
            if self.values["pin_dbm"] == comparison.drive_dbm:
                data = np.loadtxt(path)
                data[:, 1] *= 10 ** (0.4 / 20)
                np.savetxt(path, data)

    figures, _ = model_bench.bench(Off(), tmp_path, *NOMINAL)
    assert figures["psat_error_db"] == pytest.approx(0.4, abs=0.02)


def test_bench_refuses_a_garbled_record(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.bench(StandIn(garble=True), tmp_path, *NOMINAL)


def test_bench_refuses_a_missing_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "OSDI", tmp_path / "missing.osdi")
    with pytest.raises(MeasurementError, match="missing"):
        model_bench.bench(StandIn(), tmp_path, *NOMINAL)


def test_bench_refuses_a_supply_not_set(tmp_path):
    class Stuck(StandIn):
        def command(self, text):
            if text.startswith("alterparam vdd="):
                return []
            return super().command(text)

    standin = Stuck()
    standin.values["vdd"] = 1.0
    with pytest.raises(MeasurementError, match="not the"):
        model_bench.bench(standin, tmp_path, *NOMINAL)
