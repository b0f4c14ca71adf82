# =============================================================================
# waveform.py   ngspice wrdata reader and whole-period DFT
# =============================================================================
import math

import numpy as np

from . import MeasurementError


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file holding the vectors `names` in that order.

    wrdata writes a scale column ahead of every vector, so a file of n vectors
    has 2 n columns. Returns the scale and a dict of vectors.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale does not increase")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Whole-period DFT
# -----------------------------------------------------------------------------

def harmonic(time, value, frequency, start, periods, order=1, points_per_period=64):
    """Complex peak amplitude of one harmonic over whole periods from `start`.

    The waveform is resampled onto a uniform grid of whole periods, because
    ngspice steps are not uniform, and the DFT bin of the harmonic is taken.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number, got {periods}")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s is outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    count = int(periods * points_per_period)
    grid = start + np.arange(count) * (stop - start) / count
    sampled = np.interp(grid, time, value)
    phase = np.exp(-2j * math.pi * order * frequency * (grid - start))
    return 2.0 * np.mean(sampled * phase)


def mean_over(time, value, start, stop, points=4096):
    """Mean of a waveform between two times, by resampling."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    grid = np.linspace(start, stop, points, endpoint=False)
    return float(np.mean(np.interp(grid, time, value)))


def carrier_free_mean(time, value, start, stop, period, points_per_period=64):
    """Mean between two times of a waveform first averaged over one carrier period.

    A window that holds no whole number of carrier periods leaves part of a
    cycle of the carrier current in a plain mean. The running one-period
    average removes it, at the cost of one period of record ahead of `start`.
    """
    if start - period < time[0] or stop > time[-1] * (1 + 1e-12) or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s with one period ahead "
                               f"is outside the record")
    step = period / points_per_period
    grid = np.arange(start - period, stop + 0.5 * step, step)
    sampled = np.interp(grid, time, value)
    running = np.convolve(sampled, np.ones(points_per_period) / points_per_period, mode="valid")
    return float(np.mean(running[1:]))


def power_dbm(peak_volts, resistance=50.0):
    """Power of a sine of this peak voltage into a resistance, in dBm."""
    power = abs(peak_volts) ** 2 / (2.0 * resistance)
    if power <= 0:
        raise MeasurementError("zero power has no value in dBm")
    return 10.0 * math.log10(power / 1e-3)


def available_dbm(source_peak_volts, resistance=50.0):
    """Available power of a source of this open-circuit peak voltage and resistance."""
    return power_dbm(source_peak_volts / 2.0, resistance)


# -----------------------------------------------------------------------------
# Settled power
# -----------------------------------------------------------------------------

def settled_power(time, value, frequency, window_periods, tolerance_db=0.05, resistance=50.0):
    """Fundamental power of the last window, if it agrees with the window before.

    Returns (power in dBm, start of the last window, change in dB). A record
    whose last two windows differ by more than the tolerance has no value.
    """
    window = window_periods / frequency
    last_start = time[-1] - window
    earlier_start = last_start - window
    if earlier_start < time[0]:
        raise MeasurementError("the record is shorter than two windows")
    last = power_dbm(abs(harmonic(time, value, frequency, last_start, window_periods)), resistance)
    earlier = power_dbm(abs(harmonic(time, value, frequency, earlier_start, window_periods)), resistance)
    change = last - earlier
    if abs(change) > tolerance_db:
        raise MeasurementError(
            f"not settled: last two windows differ by {change:.3f} dB "
            f"(at most {tolerance_db} dB)")
    return last, last_start, change


# -----------------------------------------------------------------------------
# Envelope and settling
# -----------------------------------------------------------------------------

def envelope(time, value, frequency, start, stop, periods=1):
    """Fundamental peak amplitude in consecutive windows of whole periods.

    Returns the window centres and amplitudes.
    """
    window = periods / frequency
    count = int(math.floor((stop - start) / window + 1e-9))
    if count < 1:
        raise MeasurementError("the span holds no whole window")
    centres = start + (np.arange(count) + 0.5) * window
    amplitudes = np.array([
        abs(harmonic(time, value, frequency, start + index * window, periods))
        for index in range(count)])
    return centres, amplitudes


def settling_time(times, amplitudes, final, tolerance_db=1.0):
    """First time after which the amplitude stays within a band about `final`.

    The band is +/- tolerance_db in power. Returns the time of the first
    sample of the last run of in-band samples; a record whose last sample is
    out of band has not settled.
    """
    if final <= 0:
        raise MeasurementError("the settled amplitude must be positive")
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) == 0:
        raise MeasurementError("no samples")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    inside = error_db <= tolerance_db
    if not inside[-1]:
        raise MeasurementError("the record ends outside the band")
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return float(times[first])


def crossing(time, value, level, rising=True, after=None):
    """First time a waveform crosses a level in the given direction, interpolated.

    With `after`, only segments that start at or after that time count.
    """
    value = np.asarray(value, dtype=float)
    start = 1 if after is None else int(np.searchsorted(time, after, side="left")) + 1
    for index in range(max(start, 1), len(value)):
        before, now = value[index - 1], value[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            fraction = (level - before) / (now - before)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    edge = "rising" if rising else "falling"
    raise MeasurementError(f"no {edge} crossing of {level}")


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def worst(figures, larger_is_worse=True):
    """The worst entry of a dict of named figures, as (name, value)."""
    if not figures:
        raise MeasurementError("nothing to pick from")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} has no finite value")
    pick = max if larger_is_worse else min
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]
