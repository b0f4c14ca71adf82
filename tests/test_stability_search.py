# =============================================================================
# test_stability_search.py   mu factor and trip bisection on known cases
# =============================================================================
import numpy as np
import pytest

from ridspa import MeasurementError
from ridspa.search import Read, drive_for, find_trip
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
# Trip search
# -----------------------------------------------------------------------------

def compressing_output(drive_dbm):
    """Output of a part with 18.5 dB small-signal gain that compresses above -10 dBm drive."""
    return drive_dbm + 18.5 - 3.0 * np.log1p(np.exp((drive_dbm + 10.0) / 3.0))


def part(flag_turns_dbm, zero_dbm=None, slope_v_per_db=0.038):
    """A part whose flag turns at one output and whose VDET - VREF crosses zero at another."""
    zero_dbm = flag_turns_dbm if zero_dbm is None else zero_dbm

    def evaluate(drive_dbm):
        output = float(compressing_output(drive_dbm))
        return int(output >= flag_turns_dbm), output, slope_v_per_db * (output - zero_dbm)
    return evaluate


def final_bracket(steps):
    low = max((step for step in steps if step[1] == 0), key=lambda step: step[0])
    high = min((step for step in steps if step[1] == 1), key=lambda step: step[0])
    return low, high


@pytest.mark.parametrize("flag_turns", [0.37, 2.96, 3.0, 5.81])
@pytest.mark.parametrize("offset_db", [-0.21, 0.0, 0.13])
def test_search_ends_on_a_narrow_bracket_of_both_flags(flag_turns, offset_db):
    trip, steps = find_trip(part(flag_turns, zero_dbm=flag_turns - offset_db), -25.0, 0.0)
    low, high = final_bracket(steps)
    assert low[2] < flag_turns <= high[2]
    assert high[2] - low[2] <= 0.1
    assert trip == pytest.approx(0.5 * (low[2] + high[2]), abs=1e-9)
    assert trip == pytest.approx(flag_turns, abs=0.05)


def test_search_follows_the_flag_not_the_difference():
    # VDET - VREF crosses zero at 3.0 dBm, while the comparator's offset moves
    # the flag's turn to 3.4 dBm; the bracket must hold 3.4 dBm.
    trip, steps = find_trip(part(3.4, zero_dbm=3.0), -25.0, 0.0)
    low, high = final_bracket(steps)
    assert low[2] < 3.4 <= high[2]
    assert trip == pytest.approx(3.4, abs=0.05)


def test_search_is_short_when_the_difference_is_near():
    reads = [len(find_trip(part(turn, zero_dbm=turn + 0.05), -25.0, 0.0)[1]) for turn in (1.0, 3.0, 5.0)]
    assert max(reads) <= 9


def test_search_works_without_a_difference():
    def evaluate(drive):
        output = float(compressing_output(drive))
        return int(output >= 2.5), output, None
    trip, _ = find_trip(evaluate, -25.0, 0.0)
    assert trip == pytest.approx(2.5, abs=0.05)


def test_search_refuses_a_flag_stuck_high():
    with pytest.raises(MeasurementError, match="low bracket"):
        find_trip(lambda drive: (1, float(compressing_output(drive)), 0.1), -25.0, 0.0)


def test_search_refuses_a_flag_stuck_low():
    with pytest.raises(MeasurementError, match="high bracket"):
        find_trip(lambda drive: (0, float(compressing_output(drive)), -0.1), -25.0, 0.0)


def test_search_refuses_brackets_that_do_not_reach():
    with pytest.raises(MeasurementError, match="low bracket"):
        find_trip(part(3.0), -18.0, 0.0)
    with pytest.raises(MeasurementError, match="high bracket"):
        find_trip(part(3.0), -25.0, -12.0)


@pytest.mark.parametrize("bad_drive", [-25.0, 0.0])
def test_search_refuses_nan_output_at_a_bracket(bad_drive):
    good = part(3.0)

    def evaluate(drive):
        flag, output, difference = good(drive)
        return flag, (float("nan") if drive == bad_drive else output), difference
    with pytest.raises(MeasurementError, match="output"):
        find_trip(evaluate, -25.0, 0.0)


def test_search_refuses_nan_output_inside():
    good = part(3.0)

    def evaluate(drive):
        flag, output, difference = good(drive)
        return flag, (output if drive in (-25.0, 0.0) else float("nan")), difference
    with pytest.raises(MeasurementError, match="output"):
        find_trip(evaluate, -25.0, 0.0)


def test_search_refuses_a_garbled_flag():
    with pytest.raises(MeasurementError):
        find_trip(lambda drive: (0.5, float(compressing_output(drive)), 0.0), -25.0, 0.0)



def test_walk_down_past_every_near_read_stays_near_the_turn():
    # Reads of a CI sample whose turn lay 0.35 dB below the first read near
    # it: the next step down must follow the gain of the near reads, not a
    # unit step from the low bracket that lands past the high end
    reads = [Read(-30.0, 0, -4.652, -0.1315), Read(0.0, 1, 12.229, 0.4960),
             Read(-22.942, None, 2.603, -0.0107), Read(-22.577, 1, 2.931, -0.0008),
             Read(-22.678, 1, 2.841, -0.0033), Read(-22.778, 1, 2.751, -0.0058),
             Read(-22.878, 1, 2.661, -0.0082)]
    drive = drive_for(reads, 2.661 - 0.18)
    assert drive == pytest.approx(-22.878 - 0.18 / 0.9, abs=0.01)


@pytest.mark.parametrize("offset_db", [-0.45, 0.45])
def test_search_with_a_probe_walks_to_a_far_turn(offset_db):
    zero = 2.6
    evaluate = part(zero + offset_db, zero_dbm=zero, slope_v_per_db=0.027)
    trip, steps = find_trip(evaluate, -30.0, 0.0, probe=lambda drive: evaluate(drive)[1:])
    assert trip == pytest.approx(zero + offset_db, abs=0.05)
    flagged = [step for step in steps[2:] if step[1] is not None]
    assert all(abs(step[2] - (zero + offset_db)) < 1.5 for step in flagged)
    assert len(steps) <= 12
