# =============================================================================
# modelfit.py   envelope model fit and its Psat comparison
# =============================================================================
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from . import MeasurementError
from .waveform import power_dbm, worst

LOAD_OHMS = 50.0
RATED_DRIVE_DBM = 0.0
VDDPA_STEP = 0.1
VDD_STEP = 0.06
LOW_DRIVE_DBM = -12.0
MIDDLE_DRIVE_DBM = -3.0
HIGH_DRIVE_DBM = 4.0

# The VDD current rises with the drive like a class-AB stage, quadratic below
# this drive amplitude and linear above it.
DRIVE_KNEE_V = 0.15

COMPRESSION = ("gain", "gain_vdd", "vsat", "vsat_vddpa", "sharpness")
CURRENTS = ("ipa_idle", "ipa_vddpa", "ipa_output", "idd_idle", "idd_vdd", "idd_drive")


@dataclass(frozen=True)
class Setting:
    """Available drive and the two supplies at their sources."""
    drive_dbm: float
    vddpa: float
    vdd: float


@dataclass(frozen=True)
class Reading:
    """Settled output and supply figures at the macro's pins for one setting."""
    setting: Setting
    pout_dbm: float
    vddpa: float
    vdd: float
    ipa: float
    idd: float


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

def drive_volts(drive_dbm):
    """Peak voltage of the available drive into 50 ohm, the model's RFIN level."""
    return math.sqrt(2 * LOAD_OHMS * 1e-3 * 10 ** (drive_dbm / 10))


def output_dbm(peak_volts):
    """Output power of the model's RFOUT envelope into 50 ohm."""
    return power_dbm(peak_volts, LOAD_OHMS)


# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

def plan(vddpa, vdd):
    """Fit settings around the corner's supplies, and the comparison setting.

    The fit takes the four corners of a square about the corner's supplies,
    so the comparison at the rated drive and the corner's own supplies shares
    neither its drive nor its supply with any fit run.
    """
    low_pa, high_pa = vddpa - VDDPA_STEP, vddpa + VDDPA_STEP
    low_dd, high_dd = vdd - VDD_STEP, vdd + VDD_STEP
    fit = [Setting(LOW_DRIVE_DBM, low_pa, low_dd), Setting(HIGH_DRIVE_DBM, low_pa, low_dd),
           Setting(LOW_DRIVE_DBM, high_pa, high_dd), Setting(HIGH_DRIVE_DBM, high_pa, high_dd),
           Setting(MIDDLE_DRIVE_DBM, low_pa, high_dd), Setting(MIDDLE_DRIVE_DBM, high_pa, low_dd)]
    return fit, Setting(RATED_DRIVE_DBM, vddpa, vdd)


# -----------------------------------------------------------------------------
# Compression curve, as model/ridspa.va has it
# -----------------------------------------------------------------------------

def compression(drive, vddpa, vdd, params, nominal):
    """Output envelope for a drive envelope and the supplies at the pins."""
    vddpa_nominal, vdd_nominal = nominal
    drive = np.maximum(np.asarray(drive, dtype=float), 0.0)
    gain = params["gain"] * (1 + params["gain_vdd"] * (np.asarray(vdd) - vdd_nominal))
    saturation = np.maximum(params["vsat"] * (1 + params["vsat_vddpa"] * (np.asarray(vddpa) - vddpa_nominal)),
                            1e-3)
    linear = np.maximum(gain, 0.0) * drive
    sharpness = params["sharpness"]
    return linear / (1 + (linear / saturation) ** (2 * sharpness)) ** (0.5 / sharpness)


def drive_term(drive):
    drive = np.asarray(drive, dtype=float)
    return drive ** 2 / (drive + DRIVE_KNEE_V)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def check_readings(readings, least):
    if len(readings) < least:
        raise MeasurementError(f"the fit needs at least {least} readings, got {len(readings)}")
    for reading in readings:
        values = (reading.pout_dbm, reading.vddpa, reading.vdd, reading.ipa, reading.idd)
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"a reading at {reading.setting} is not finite")
    drives = {reading.setting.drive_dbm for reading in readings}
    supplies = {(reading.vddpa, reading.vdd) for reading in readings}
    if len(drives) < 2 or len(supplies) < 3:
        raise MeasurementError("the fit needs at least two drives and three supply pairs")


def fit_compression(readings, nominal):
    """Compression parameters that best match the readings' output in dB."""
    check_readings(readings, len(COMPRESSION))
    drive = np.array([drive_volts(reading.setting.drive_dbm) for reading in readings])
    vddpa = np.array([reading.vddpa for reading in readings])
    vdd = np.array([reading.vdd for reading in readings])
    measured = np.array([reading.pout_dbm for reading in readings])
    amplitude = np.sqrt(2 * LOAD_OHMS * 1e-3 * 10 ** (measured / 10))

    lowest = int(np.argmin(drive))
    start = {"gain": 2 * amplitude[lowest] / drive[lowest], "gain_vdd": 0.0,
             "vsat": float(np.max(amplitude)), "vsat_vddpa": 1.0, "sharpness": 1.0}

    def residuals(vector):
        params = dict(zip(COMPRESSION, vector))
        out = compression(drive, vddpa, vdd, params, nominal)
        return 10 * np.log10(np.maximum(out, 1e-12) ** 2 / (2 * LOAD_OHMS * 1e-3)) - measured

    lower = [1e-3, -5.0, 1e-3, -5.0, 0.2]
    upper = [1e4, 5.0, 10.0, 5.0, 10.0]
    result = least_squares(residuals, [start[name] for name in COMPRESSION], bounds=(lower, upper),
                           x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise MeasurementError(f"the compression fit did not converge: {result.message}")
    return dict(zip(COMPRESSION, (float(value) for value in result.x)))


def fit_currents(readings, params, nominal):
    """On-state supply currents, linear in the supply and in one drive term each.

    The VDDPA current takes the square of the output envelope, and the VDD
    current the drive term.
    """
    check_readings(readings, 3)
    vddpa_nominal, vdd_nominal = nominal
    drive = np.array([drive_volts(reading.setting.drive_dbm) for reading in readings])
    vddpa = np.array([reading.vddpa for reading in readings])
    vdd = np.array([reading.vdd for reading in readings])
    out = compression(drive, vddpa, vdd, params, nominal)

    ones = np.ones_like(drive)
    pa_terms = np.column_stack([ones, vddpa - vddpa_nominal, out ** 2])
    dd_terms = np.column_stack([ones, vdd - vdd_nominal, drive_term(drive)])
    pa, *_ = np.linalg.lstsq(pa_terms, np.array([reading.ipa for reading in readings]), rcond=None)
    dd, *_ = np.linalg.lstsq(dd_terms, np.array([reading.idd for reading in readings]), rcond=None)
    return dict(zip(CURRENTS, (float(value) for value in (*pa, *dd))))


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def psat_error_db(model_dbm, transistor_dbm):
    """Magnitude of the model's Psat error against the transistors."""
    for value in (model_dbm, transistor_dbm):
        if value is None or not math.isfinite(value):
            raise MeasurementError("a Psat to compare has no finite value")
    return abs(model_dbm - transistor_dbm)


def fit_worst(model_dbm, transistor_dbm):
    """Largest output error of the model over the fit settings, as (setting, dB)."""
    if set(model_dbm) != set(transistor_dbm):
        raise MeasurementError("the model and the transistors were not run at the same settings")
    return worst({setting: psat_error_db(model_dbm[setting], transistor_dbm[setting])
                  for setting in transistor_dbm})
