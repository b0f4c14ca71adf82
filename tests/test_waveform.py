# =============================================================================
# test_waveform.py   DFT, settling and worst-pick on known signals
# =============================================================================
import math

import numpy as np
import pytest

from ridspa import MeasurementError
from ridspa.waveform import (available_dbm, crossing, envelope, harmonic, power_dbm,
                             read_wrdata, settled_power, settling_time, worst)

F0 = 24.125e9


def uneven_time(stop, count=20000, seed=7):
    """Monotonic, unevenly spaced time points, as ngspice writes them."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


# -----------------------------------------------------------------------------
# Power of known sines
# -----------------------------------------------------------------------------

def test_sine_of_known_power():
    time = uneven_time(2e-9)
    value = 0.4472136 * np.sin(2 * math.pi * F0 * time + 0.3)
    amplitude = abs(harmonic(time, value, F0, 0.5e-9, 24))
    assert power_dbm(amplitude) == pytest.approx(3.0, abs=0.02)


def test_harmonic_mix_keeps_only_the_fundamental():
    time = uneven_time(2e-9, count=60000)
    value = (0.5 * np.cos(2 * math.pi * F0 * time)
             + 0.3 * np.cos(2 * math.pi * 2 * F0 * time + 1.0)
             + 0.2 * np.cos(2 * math.pi * 3 * F0 * time + 0.5) + 0.7)
    assert power_dbm(abs(harmonic(time, value, F0, 0.2e-9, 36))) == pytest.approx(3.979, abs=0.02)
    assert abs(harmonic(time, value, F0, 0.2e-9, 36, order=2)) == pytest.approx(0.3, abs=0.003)
    assert abs(harmonic(time, value, F0, 0.2e-9, 36, order=3)) == pytest.approx(0.2, abs=0.003)


def test_available_power_of_the_rated_source():
    assert available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert available_dbm(2 * 0.4472136) == pytest.approx(3.0103, abs=1e-3)


def test_window_outside_record_fails():
    time = uneven_time(1e-9)
    with pytest.raises(MeasurementError):
        harmonic(time, np.sin(time), F0, 0.8e-9, 24)
    with pytest.raises(MeasurementError):
        harmonic(time, np.sin(time), F0, 0.1e-9, 2.5)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settled_sine_has_a_value():
    time = uneven_time(3e-9, count=40000)
    value = 0.9 * np.sin(2 * math.pi * F0 * time)
    power, start, change = settled_power(time, value, F0, 24)
    assert power == pytest.approx(power_dbm(0.9), abs=0.01)
    assert abs(change) < 0.01
    assert start == pytest.approx(3e-9 - 24 / F0)


def test_growing_sine_has_no_value():
    time = uneven_time(3e-9, count=40000)
    value = 0.9 * (1 - np.exp(-time / 1e-9)) * np.sin(2 * math.pi * F0 * time)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_power(time, value, F0, 24)


def test_envelope_settling_time_of_first_order_rise():
    tau = 2e-9
    time = uneven_time(20e-9, count=200000)
    value = (1 - np.exp(-time / tau)) * np.sin(2 * math.pi * F0 * time)
    centres, amplitudes = envelope(time, value, F0, 0.0, 20e-9)
    settle = settling_time(centres, amplitudes, 1.0, tolerance_db=1.0)
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert settle == pytest.approx(expected, abs=0.05e-9)


def test_settling_counts_a_late_dip():
    times = np.arange(10) * 1.0
    amplitudes = np.array([0.1, 0.5, 1.0, 1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settling_time(times, amplitudes, 1.0) == 5.0


def test_settling_that_never_ends_fails():
    with pytest.raises(MeasurementError):
        settling_time(np.arange(4.0), [1.0, 1.0, 1.0, 0.2], 1.0)


def test_crossing_directions():
    time = np.linspace(0, 4, 401)
    value = np.where(time < 1, 0.0, np.where(time < 3, 1.2, 0.0))
    value = np.convolve(value, np.ones(5) / 5, mode="same")
    rise = crossing(time, value, 0.6, rising=True)
    fall = crossing(time, value, 0.6, rising=False)
    assert rise == pytest.approx(1.0, abs=0.02)
    assert fall == pytest.approx(3.0, abs=0.02)
    with pytest.raises(MeasurementError):
        crossing(time, value, 0.6, rising=True, after=3.5)


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert worst({"first": 3.1, "measured": 4.2}) == ("measured", 4.2)
    assert worst({"measured": 4.2, "first": 3.1}) == ("measured", 4.2)
    assert worst({"first": 3.1, "measured": 4.2}, larger_is_worse=False) == ("first", 3.1)
    assert worst({"measured": 4.2, "first": 3.1}, larger_is_worse=False) == ("first", 3.1)


def test_worst_refuses_a_missing_value():
    with pytest.raises(MeasurementError):
        worst({"first": float("nan"), "measured": 1.0})
    with pytest.raises(MeasurementError):
        worst({})


# -----------------------------------------------------------------------------
# wrdata input
# -----------------------------------------------------------------------------

def test_reads_a_wrdata_file(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.5 1e-12 2.5\n")
    scale, vectors = read_wrdata(path, ["a", "b"])
    assert list(scale) == [0.0, 1e-12]
    assert list(vectors["b"]) == [2.0, 2.5]


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0 0.0\n 1e-12 1.5 1e-12\n",
    " 0.0 1.0 0.0 2.0\n 1e-12 abc 1e-12 2.5\n",
    " 0.0 1.0 0.0 2.0\n 1e-12 nan 1e-12 2.5\n",
    " 0.0 1.0 0.0 2.0\n 0.0 1.5 0.0 2.5\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat", ["a"])


# -----------------------------------------------------------------------------
# Mean current under a carrier
# -----------------------------------------------------------------------------

def test_carrier_free_mean_removes_a_part_cycle():
    time = uneven_time(13e-9, count=20000)
    value = 1e-6 + 5e-3 * np.sin(2 * math.pi * F0 * time + 0.4)
    start, stop = 2.08e-9, 12.08e-9                       # 241.25 carrier periods
    plain = np.mean(np.interp(np.linspace(start, stop, 200001), time, value))
    assert abs(plain - 1e-6) > 0.3e-6
    from ridspa.waveform import carrier_free_mean
    assert carrier_free_mean(time, value, start, stop, 1 / F0) == pytest.approx(1e-6, abs=0.02e-6)


def test_carrier_free_mean_needs_a_period_ahead():
    from ridspa.waveform import carrier_free_mean
    time = uneven_time(13e-9)
    with pytest.raises(MeasurementError):
        carrier_free_mean(time, np.ones_like(time), 0.01e-9, 10e-9, 1 / F0)
