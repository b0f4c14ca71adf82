# =============================================================================
# test_stability_search.py   mu factor and trip bisection on known cases
# =============================================================================
import numpy as np
import pytest

from ridspa import MeasurementError
from ridspa.search import find_trip
from ridspa.stability import mu_factor, mu_min


# -----------------------------------------------------------------------------
# Edwards-Sinsky mu
# -----------------------------------------------------------------------------

def test_mu_of_matched_attenuator():
    assert mu_factor([0], [0.5], [0.5], [0])[0] == pytest.approx(4.0)


def test_mu_of_unilateral_amplifier():
    assert mu_factor([0.5], [0], [3.0], [0.5])[0] == pytest.approx(2.0)


def test_mu_of_negative_resistance_port_is_below_one():
    assert mu_factor([1.2], [0.1], [2.0], [0.3])[0] < 0


def test_mu_min_picks_the_least_in_both_orders():
    frequency = np.array([1e9, 24e9, 60e9])
    s11 = np.array([0.0, 0.5, 0.0])
    s12 = np.array([0.5, 0.0, 0.5])
    s21 = np.array([0.5, 3.0, 0.5])
    s22 = np.array([0.0, 0.5, 0.0])
    assert mu_min(frequency, s11, s12, s21, s22) == pytest.approx((2.0, 24e9))
    assert mu_min(frequency[::-1], s11[::-1], s12[::-1], s21[::-1], s22[::-1]) == pytest.approx((2.0, 24e9))


def test_mu_min_band_edges_and_bad_input():
    frequency = np.array([0.5e9, 1e9, 60e9, 61e9])
    s = np.array([0.0, 0.0, 0.0, 0.9])
    assert mu_min(frequency, s, [0.5] * 4, [0.5] * 4, [0] * 4, low=1e9, high=60e9)[0] == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        mu_factor([np.nan], [0], [1], [0])
    with pytest.raises(MeasurementError):
        mu_factor([0, 0], [0], [1], [0])


# -----------------------------------------------------------------------------
# Trip bisection
# -----------------------------------------------------------------------------

def linear_part(threshold_dbm, gain_db=10.0):
    """A part whose output follows the drive and whose flag trips at a threshold."""
    def evaluate(drive_dbm):
        output = drive_dbm + gain_db
        return int(output >= threshold_dbm), output
    return evaluate


@pytest.mark.parametrize("threshold", [0.37, 3.0, 5.81])
def test_bisection_finds_a_known_threshold(threshold):
    trip, steps = find_trip(linear_part(threshold), -20.0, 0.0)
    assert trip == pytest.approx(threshold, abs=0.1)
    assert len(steps) < 20


def test_bisection_refuses_a_flag_stuck_high():
    with pytest.raises(MeasurementError, match="low bracket"):
        find_trip(lambda drive: (1, drive + 10.0), -20.0, 0.0)


def test_bisection_refuses_a_flag_stuck_low():
    with pytest.raises(MeasurementError, match="high bracket"):
        find_trip(lambda drive: (0, drive + 10.0), -20.0, 0.0)


def test_bisection_refuses_brackets_that_do_not_reach():
    with pytest.raises(MeasurementError, match="low bracket"):
        find_trip(linear_part(3.0), -11.0, 0.0)
    with pytest.raises(MeasurementError, match="high bracket"):
        find_trip(linear_part(3.0), -20.0, -3.0)


def test_bisection_refuses_a_garbled_flag():
    with pytest.raises(MeasurementError):
        find_trip(lambda drive: (0.5, drive + 10.0), -20.0, 0.0)
