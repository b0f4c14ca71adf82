# =============================================================================
# test_reference_post.py   reference loop and start-up figures
# =============================================================================
import math

import numpy as np
import pytest

from benchdata import figures, write_columns
from ridspa import MeasurementError, post


# -----------------------------------------------------------------------------
# Two-pole loop
# -----------------------------------------------------------------------------

# The second pole sits at the crossover and the gain is set so that |L| is
# exactly 1 there, so the margin is 180 - 45 - atan(crossover / first pole).
CROSSOVER = 1e4
FIRST_POLE = 10.0


def two_pole_loop(frequency, crossover=CROSSOVER, first_pole=FIRST_POLE):
    gain = math.sqrt(1 + (crossover / first_pole) ** 2) * math.sqrt(2)
    return gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / crossover)), gain


def expected_margin(crossover=CROSSOVER, first_pole=FIRST_POLE):
    return 180 - 45 - math.degrees(math.atan(crossover / first_pole))


def write_loop(folder, state, loop, frequency):
    write_columns(folder / f"loop_{state}.dat", frequency, [loop.real, loop.imag])


FREQUENCY = np.logspace(0, 8, 8 * 50 + 1)


def low_end_gain_db(gain, crossover=CROSSOVER, first_pole=FIRST_POLE):
    low = FREQUENCY[0]
    return 20 * math.log10(gain / math.sqrt((1 + (low / first_pole) ** 2) * (1 + (low / crossover) ** 2)))


def test_margins_of_a_known_loop():
    loop, gain = two_pole_loop(FREQUENCY)
    gain_db, margin, crossover = post.loop_margins(FREQUENCY, loop)
    assert gain_db == pytest.approx(low_end_gain_db(gain), abs=0.01)
    assert margin == pytest.approx(expected_margin(), abs=0.3)
    assert crossover == pytest.approx(CROSSOVER, rel=0.02)


def test_doubled_gain_moves_the_margin():
    loop, _ = two_pole_loop(FREQUENCY)
    _, margin, crossover = post.loop_margins(FREQUENCY, 2 * loop)
    assert margin < expected_margin() - 10
    assert crossover > 1.4 * CROSSOVER


def test_reference_loop_prints_the_worse_state(run_folder, capsys):
    good, good_gain = two_pole_loop(FREQUENCY, crossover=1e4, first_pole=1e3)
    poor, poor_gain = two_pole_loop(FREQUENCY)
    write_loop(run_folder, "on", good, FREQUENCY)
    write_loop(run_folder, "off", poor, FREQUENCY)
    assert post.main(["reference_loop"]) == 0
    values = figures(capsys)
    assert values["ref_phase_margin_deg"] == pytest.approx(expected_margin(), abs=0.3)
    assert values["ref_loop_gain_db"] == pytest.approx(low_end_gain_db(good_gain, 1e4, 1e3), abs=0.01)
    assert values["ref_phase_margin_on_deg"] == pytest.approx(expected_margin(1e4, 1e3), abs=0.3)


def test_reference_loop_prints_the_worse_state_in_either_order(run_folder, capsys):
    good, _ = two_pole_loop(FREQUENCY, crossover=1e4, first_pole=1e3)
    poor, _ = two_pole_loop(FREQUENCY)
    write_loop(run_folder, "on", poor, FREQUENCY)
    write_loop(run_folder, "off", good, FREQUENCY)
    assert post.main(["reference_loop"]) == 0
    assert figures(capsys)["ref_phase_margin_deg"] == pytest.approx(expected_margin(), abs=0.3)


def test_positive_feedback_has_no_margin():
    loop, _ = two_pole_loop(FREQUENCY)
    with pytest.raises(MeasurementError):
        post.loop_margins(FREQUENCY, -loop)


def test_sweep_without_crossover_has_no_margin():
    loop, _ = two_pole_loop(FREQUENCY)
    low = FREQUENCY[FREQUENCY < 1e3]
    with pytest.raises(MeasurementError):
        post.loop_margins(low, loop[: len(low)])


def test_missing_or_garbled_loop_file_fails(run_folder):
    loop, _ = two_pole_loop(FREQUENCY)
    write_loop(run_folder, "on", loop, FREQUENCY)
    assert post.main(["reference_loop"]) == 1

    broken = loop.copy()
    broken[100] = np.nan
    write_loop(run_folder, "off", broken, FREQUENCY)
    assert post.main(["reference_loop"]) == 1

    (run_folder / "loop_off.dat").write_text("1.0 2.0 1.0\n")
    assert post.main(["reference_loop"]) == 1


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

SUPPLY = 1.2
FINAL_CURRENT = 18e-6


def start_record(ramp, delay, time_constant, stop):
    """Supply ramp from 0 and a current that starts `delay` after the supply
    reaches 90 % and settles exponentially, so it enters the 1 % band exactly
    time_constant * ln(100) later."""
    time = np.linspace(0, stop, 20001)
    supply = np.clip(time / ramp, 0, 1) * SUPPLY
    start = 0.9 * ramp + delay
    current = np.where(time > start, FINAL_CURRENT * (1 - np.exp(-(time - start) / time_constant)), 0.0)
    return time, supply, current, delay + time_constant * math.log(100)


def write_start(folder, name, record):
    time, supply, current, _ = record
    write_columns(folder / f"start_{name}.dat", time, [supply, current])


def test_start_time_of_a_known_record():
    time, supply, current, expected = start_record(100e-6, 2e-6, 5e-6, 250e-6)
    value, final = post.start_time(time, supply, current)
    assert value == pytest.approx(expected, rel=0.005)
    assert final == pytest.approx(FINAL_CURRENT, rel=1e-4)


def test_reference_start_prints_the_slower_ramp(run_folder, capsys):
    slow = start_record(100e-6, 0.0, 5e-6, 250e-6)
    fast = start_record(10e-9, 1e-6, 8e-6, 150e-6)
    write_start(run_folder, "slow", slow)
    write_start(run_folder, "fast", fast)
    assert post.main(["reference_start"]) == 0
    values = figures(capsys)
    assert values["ref_start_ns"] == pytest.approx(1e9 * fast[3], rel=0.005)
    assert values["ref_start_slow_ns"] == pytest.approx(1e9 * slow[3], rel=0.005)
    assert values["iref_ua"] == pytest.approx(18.0, rel=1e-3)


def test_reference_start_prints_the_slower_ramp_in_either_order(run_folder, capsys):
    slow = start_record(100e-6, 3e-6, 9e-6, 250e-6)
    fast = start_record(10e-9, 0.0, 4e-6, 150e-6)
    write_start(run_folder, "slow", slow)
    write_start(run_folder, "fast", fast)
    assert post.main(["reference_start"]) == 0
    assert figures(capsys)["ref_start_ns"] == pytest.approx(1e9 * slow[3], rel=0.005)


def test_start_is_timed_from_the_supply_edge():
    time, supply, current, expected = start_record(100e-6, 0.0, 5e-6, 250e-6)
    value, _ = post.start_time(time, supply, current)
    assert value < 30e-6
    assert value == pytest.approx(expected, rel=0.005)


def test_unsettled_start_has_no_value():
    time, supply, current, _ = start_record(100e-6, 0.0, 60e-6, 250e-6)
    with pytest.raises(MeasurementError):
        post.start_time(time, supply, current)


def test_missing_or_garbled_start_file_fails(run_folder):
    write_start(run_folder, "slow", start_record(100e-6, 0.0, 5e-6, 250e-6))
    assert post.main(["reference_start"]) == 1

    (run_folder / "start_fast.dat").write_text("0 0 0 0\n1e-6 nan 1e-6 1e-6\n")
    assert post.main(["reference_start"]) == 1
