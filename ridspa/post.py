# =============================================================================
# post.py   figures of the RIDSPA benches from their data files
# =============================================================================
import math
import os
import sys

import numpy as np

from . import MeasurementError
from .waveform import (available_dbm, carrier_free_mean, crossing, envelope, harmonic, mean_over,
                       power_dbm, read_wrdata, settled_power, settling_time, worst)
from .stability import mu_min

CARRIER = 24.125e9
WINDOW_PERIODS = 24
LOGIC_THRESHOLD = 0.5
SPLIT_WINDOW = 5e-9
GAP_WINDOW = 2e-9
SWEEP_STEP = 0.5e9
RATED_DRIVE_DBM = 0.0
STROBE_PERIODS = 12
DRIVE_TOLERANCE_DB = 0.05


def emit(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def data(name, vectors):
    return read_wrdata(os.path.join(folder(), name), vectors)


# -----------------------------------------------------------------------------
# psat
# -----------------------------------------------------------------------------

def expected_drive_dbm():
    """The rated drive, or the drive of a sweep that signoff sets as pin_dbm."""
    text = os.environ.get("SIGNOFF_PIN_DBM")
    if text is None:
        return RATED_DRIVE_DBM
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_PIN_DBM is '{text}', not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"SIGNOFF_PIN_DBM is '{text}', not a finite number")
    return value


def psat():
    time, v = data("psat.dat", ["rfout", "rfsrc", "vddpa", "ipa", "vdd", "idd", "d", "mid"])
    pout_dbm, start, change = settled_power(time, v["rfout"], CARRIER, WINDOW_PERIODS)
    stop = start + WINDOW_PERIODS / CARRIER
    pin_dbm = available_dbm(abs(harmonic(time, v["rfsrc"], CARRIER, start, WINDOW_PERIODS)))
    expected = expected_drive_dbm()
    if abs(pin_dbm - expected) > DRIVE_TOLERANCE_DB:
        raise MeasurementError(f"the drive is {pin_dbm:.3f} dBm available, not the expected "
                               f"{expected} dBm")

    pa_power = mean_over(time, -v["vddpa"] * v["ipa"], start, stop)
    core_power = mean_over(time, -v["vdd"] * v["idd"], start, stop)
    pdc = pa_power + core_power
    if pa_power <= 0 or pdc <= 0:
        raise MeasurementError(f"supply power is not positive: VDDPA {pa_power} W, VDD {core_power} W")

    pout = 1e-3 * 10 ** (pout_dbm / 10)
    pin = 1e-3 * 10 ** (pin_dbm / 10)
    emit("pout_dbm", pout_dbm)
    emit("pae_pct", 100 * (pout - pin) / pdc)
    emit("pdc_mw", 1e3 * pdc)
    emit("drain_eff_pct", 100 * pout / pa_power)
    emit("pin_avail_dbm", pin_dbm)
    emit("pdc_vddpa_mw", 1e3 * pa_power)
    emit("pdc_vdd_mw", 1e3 * core_power)
    emit("settle_change_db", change, 2)
    emit("split_ratio", split_ratio(time, v["d"], v["mid"], start, stop))


def split_ratio(time, drain, middle, start, stop):
    """Peak of V(D) - V(MID) over the peak of V(MID) between start and stop."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no samples in the split window")
    lower = float(np.max(np.abs(middle[inside])))
    if lower <= 0:
        raise MeasurementError("MID does not move in the split window")
    return float(np.max(np.abs(drain[inside] - middle[inside]))) / lower


# -----------------------------------------------------------------------------
# wakeup
# -----------------------------------------------------------------------------

def edges(time, logic, rising, limit=1000):
    """Every crossing of half the logic swing in one direction."""
    level = LOGIC_THRESHOLD * float(np.max(logic))
    found = []
    for _ in range(limit):
        try:
            found.append(crossing(time, logic, level, rising=rising,
                                  after=found[-1] if found else None))
        except MeasurementError:
            return found
    raise MeasurementError(f"more than {limit} edges")


def burst_wakeup(time, rfout, edge, burst_end):
    """Wake-up of one burst: from the enable edge to within 1 dB of its settled output.

    The burst's last two windows must agree within the settling tolerance,
    or the burst has no settled output and no wake-up.
    """
    inside = (time >= edge) & (time <= burst_end)
    _, settled_start, _ = settled_power(time[inside], rfout[inside], CARRIER, WINDOW_PERIODS)
    final = abs(harmonic(time, rfout, CARRIER, settled_start, WINDOW_PERIODS))
    centres, amplitudes = envelope(time, rfout, CARRIER, edge, burst_end, periods=1)
    return settling_time(centres, amplitudes, final, tolerance_db=1.0) - edge, final


def wakeup():
    time, v = data("wakeup.dat", ["rfout", "en"])
    rises, falls = edges(time, v["en"], True), edges(time, v["en"], False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasurementError(f"expected burst, gap, burst; found rising {rises} and falling {falls}")
    first, first_final = burst_wakeup(time, v["rfout"], rises[0], falls[0])
    second, second_final = burst_wakeup(time, v["rfout"], rises[1], time[-1])
    _, value = worst({"first": first, "measured": second})
    emit("wakeup_ns", 1e9 * value)
    emit("wakeup_first_ns", 1e9 * first)
    emit("wakeup_measured_ns", 1e9 * second)
    emit("pout_first_dbm", power_dbm(first_final))
    emit("pout_measured_dbm", power_dbm(second_final))


# -----------------------------------------------------------------------------
# offstate
# -----------------------------------------------------------------------------

def offstate():
    time, v = data("offstate.dat", ["vddpa", "ipa", "vdd", "idd", "clk"])
    rises = edges(time, v["clk"], True)
    if len(rises) < 2:
        raise MeasurementError(f"the record holds {len(rises)} rising clock edges, at least 2 are needed")
    start, stop = rises[-2], rises[-1]
    pa_current = -carrier_free_mean(time, v["ipa"], start, stop, 1 / CARRIER)
    core_current = -carrier_free_mean(time, v["idd"], start, stop, 1 / CARRIER)
    emit("ioff_ua", 1e6 * (abs(pa_current) + abs(core_current)))
    emit("ioff_vddpa_ua", 1e6 * pa_current)
    emit("ioff_vdd_ua", 1e6 * core_current)
    emit("ioff_window_ns", 1e9 * (stop - start))


# -----------------------------------------------------------------------------
# stress
# -----------------------------------------------------------------------------

STRESS_PAIRS = {
    "m1_dg": ("mid", "g1"), "m1_ds": ("mid", "vss"), "m1_db": ("mid", "vss"),
    "m1_gs": ("g1", "vss"), "m1_gb": ("g1", "vss"), "m1_sb": ("vss", "vss"),
    "m2_dg": ("d", "g2"), "m2_ds": ("d", "mid"), "m2_db": ("d", "mid"),
    "m2_gs": ("g2", "mid"), "m2_gb": ("g2", "mid"), "m2_sb": ("mid", "mid"),
}


DRIVER_PAIRS = {
    "md_dg": ("drv", "gm"), "md_ds": ("drv", "sf"), "md_gs": ("gm", "sf"),
    "mp_dg": ("pdrv", "gp"), "mp_ds": ("pdrv", "sp"), "mp_gs": ("gp", "sp"),
}


# Detector follower: drain VDD, gate TAP, source VDET, body VSS
DETECTOR_PAIRS = {
    "dg": ("vdd", "tap"), "ds": ("vdd", "vdet"), "gs": ("tap", "vdet"),
    "gb": ("tap", "vss"), "sb": ("vdet", "vss"),
}


def stress():
    names = ["d", "mid", "g1", "g2", "en", "drv", "gm", "sf", "pdrv", "gp", "sp", "tap", "vdet", "vdd"]
    time, v = data("stress.dat", names)
    v["vss"] = np.zeros_like(time)
    falls = edges(time, v["en"], False)
    if len(falls) != 2:
        raise MeasurementError(f"expected two bursts with both edges, found falling edges {falls}")

    peaks = {name: float(np.max(np.abs(v[high] - v[low]))) for name, (high, low) in STRESS_PAIRS.items()}
    name, value = worst(peaks)
    emit("vpeak_v", value)
    for pair, peak in sorted(peaks.items()):
        emit(f"peak_{pair}_v", peak)

    driver = {name: float(np.max(np.abs(v[high] - v[low]))) for name, (high, low) in DRIVER_PAIRS.items()}
    driver_name, driver_value = worst(driver)
    emit("driver_vpeak_v", driver_value)
    print(f"worst driver pair: {driver_name}")

    detector = {name: float(np.max(np.abs(v[high] - v[low]))) for name, (high, low) in DETECTOR_PAIRS.items()}
    detector_name, detector_value = worst(detector)
    emit("detector_vpeak_v", detector_value)
    print(f"worst detector follower pair: {detector_name}")

    rises = edges(time, v["en"], True)
    gap_end = min((rise for rise in rises if rise > falls[0]), default=None)
    if gap_end is None or gap_end - falls[0] < GAP_WINDOW:
        raise MeasurementError(f"no gap of {GAP_WINDOW:.2g} s after the first burst")
    gap = {name: abs(mean_over(time, v[high] - v[low], gap_end - GAP_WINDOW, gap_end))
           for name, (high, low) in STRESS_PAIRS.items()}
    gap_name, gap_value = worst(gap)
    emit("gap_dc_v", gap_value)
    print(f"worst pair in the gap: {gap_name}")

    stop = falls[-1]
    start = stop - SPLIT_WINDOW
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no samples in the split window")
    upper = np.max(np.abs(v["d"][inside] - v["mid"][inside]))
    lower = np.max(np.abs(v["mid"][inside]))
    emit("split_ratio", upper / lower)
    print(f"worst pair: {name}")


# -----------------------------------------------------------------------------
# stability
# -----------------------------------------------------------------------------

def stability():
    names = ["s11r", "s11i", "s12r", "s12i", "s21r", "s21i", "s22r", "s22i"]
    frequency, v = data("stability.dat", names)
    s = {key: v[key + "r"] + 1j * v[key + "i"] for key in ("s11", "s12", "s21", "s22")}
    value, where = mu_min(frequency, s["s11"], s["s12"], s["s21"], s["s22"], low=1e9, high=60e9,
                          max_step=SWEEP_STEP)
    emit("mu_min", value)
    emit("mu_min_freq_ghz", where / 1e9)

    # Up to 120 GHz, beyond the row, because the devices' fT passes 60 GHz
    value, where = mu_min(frequency, s["s11"], s["s12"], s["s21"], s["s22"], low=1e9, high=120e9,
                          max_step=SWEEP_STEP)
    emit("mu_min_wide", value)
    emit("mu_min_wide_freq_ghz", where / 1e9)


# -----------------------------------------------------------------------------
# chain
# -----------------------------------------------------------------------------

# The sequencer raises STROBE two cycles of its 100 MHz clock after PA_ON.
FIRST_STROBE_AFTER_PA_ON = 20e-9
STROBE_TIMING_TOLERANCE = 0.3e-9
DONE_WINDOW = 2e-9


def chain():
    names = ["rfout", "done", "pass", "pa_on", "vdd", "test", "strobe", "difference"]
    time, v = data("chain.dat", names)
    supply = mean_over(time, v["vdd"], time[0], time[-1])
    threshold = LOGIC_THRESHOLD * supply
    tests = edges(time, v["test"], True)
    strobes = edges(time, v["strobe"], True)
    if len(tests) != 1 or len(strobes) != 2:
        raise MeasurementError(f"expected one self-test with two strobes; found TEST rising at "
                               f"{tests} and STROBE rising at {strobes}")
    # A DONE that never rises is a failed self-test; one that rises too close
    # to the end of the record cannot be read
    try:
        done_at = crossing(time, v["done"], threshold, rising=True, after=strobes[1])
    except MeasurementError:
        done_at = None
    if done_at is not None and done_at > time[-1] - DONE_WINDOW:
        raise MeasurementError(f"DONE rises at {1e9 * done_at:.2f} ns, too late to read before "
                               f"the record ends at {1e9 * time[-1]:.2f} ns")

    read_start = time[-1] - DONE_WINDOW
    done = mean_over(time, v["done"], read_start, time[-1]) > threshold
    passed = mean_over(time, v["pass"], read_start, time[-1]) > threshold
    emit("selftest_pass", 1.0 if (done and passed) else 0.0)
    emit("selftest_done", 1.0 if done else 0.0)

    rise = crossing(time, v["pa_on"], threshold, rising=True)
    fall = crossing(time, v["pa_on"], threshold, rising=False, after=rise)
    start = fall - WINDOW_PERIODS / CARRIER - 0.2e-9
    if start < rise:
        raise MeasurementError("the on phase is shorter than one window")
    emit("pout_dbm", power_dbm(abs(harmonic(time, v["rfout"], CARRIER, start, WINDOW_PERIODS))))

    # The settled bench reads VDET - VREF at this delay after PA_ON, so the
    # sequencer must strobe there
    after = strobes[0] - rise
    if abs(after - FIRST_STROBE_AFTER_PA_ON) > STROBE_TIMING_TOLERANCE:
        raise MeasurementError(f"the first strobe comes {1e9 * after:.2f} ns after PA_ON, not "
                               f"{1e9 * FIRST_STROBE_AFTER_PA_ON:.0f} ns")
    emit("strobe_after_pa_on_ns", 1e9 * after)
    window = STROBE_PERIODS / CARRIER
    emit("vdiff_strobe_mv", 1e3 * mean_over(time, v["difference"], strobes[0] - window, strobes[0]))


def settled():
    """VDET - VREF where the first strobe would come, against 40 ns after PA_ON."""
    time, v = data("settled.dat", ["rfout", "pa_on", "vdd", "strobe", "difference"])
    supply = mean_over(time, v["vdd"], time[0], time[-1])
    threshold = LOGIC_THRESHOLD * supply
    rise = crossing(time, v["pa_on"], threshold, rising=True)
    strobes = edges(time, v["strobe"], True)
    if len(strobes) != 1 or strobes[0] < rise + 2 * FIRST_STROBE_AFTER_PA_ON - STROBE_TIMING_TOLERANCE:
        raise MeasurementError(f"expected one strobe at least {2e9 * FIRST_STROBE_AFTER_PA_ON:.0f} ns "
                               f"after PA_ON ({1e9 * rise:.2f} ns); found STROBE rising at {strobes}")
    on = (time >= rise + 1e-9) & (time <= strobes[0])
    if np.min(v["pa_on"][on]) < threshold:
        raise MeasurementError("PA_ON falls before the late strobe")

    window = STROBE_PERIODS / CARRIER
    first = rise + FIRST_STROBE_AFTER_PA_ON
    at_first = mean_over(time, v["difference"], first - window, first)
    settled_value = mean_over(time, v["difference"], strobes[0] - window, strobes[0])
    emit("settled_after_pa_on_ns", 1e9 * (strobes[0] - rise))
    emit("vdiff_first_mv", 1e3 * at_first)
    emit("vdiff_settled_mv", 1e3 * settled_value)
    emit("vdiff_change_mv", 1e3 * abs(at_first - settled_value))


# -----------------------------------------------------------------------------
# reference loop
# -----------------------------------------------------------------------------

LOOP_LOW_FREQUENCY_PHASE_DEG = 45


def loop_margins(frequency, loop):
    """Low-frequency gain in dB and the least phase margin of a loop gain.

    The loop gain must start above 0 dB within 45 degrees of the positive
    real axis (negative feedback) and fall through 0 dB inside the sweep. The phase is
    unwrapped from the low end and the margin is taken at every downward
    crossing of 0 dB, interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(frequency <= 0):
        raise MeasurementError("the loop sweep needs positive frequencies")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasurementError("the loop gain has a zero or a value that is not finite")

    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > LOOP_LOW_FREQUENCY_PHASE_DEG:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.1f} degrees, not as negative feedback")
    if gain_db[0] <= 0:
        raise MeasurementError(f"the loop gain starts at {gain_db[0]:.1f} dB, below 0 dB")

    margins = []
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            log_frequency = (math.log10(frequency[index - 1])
                             + fraction * (math.log10(frequency[index]) - math.log10(frequency[index - 1])))
            crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            margins.append((180 + crossing_phase, 10 ** log_frequency))
    if not margins:
        raise MeasurementError("the loop gain does not fall through 0 dB inside the sweep")
    margin, crossover = min(margins)
    return gain_db[0], margin, crossover


def reference_loop():
    figures = {}
    for state in ("on", "off"):
        frequency, v = data(f"loop_{state}.dat", ["loop_real", "loop_imag"])
        figures[state] = loop_margins(frequency, v["loop_real"] + 1j * v["loop_imag"])
    _, margin = worst({state: values[1] for state, values in figures.items()}, larger_is_worse=False)
    _, gain = worst({state: values[0] for state, values in figures.items()}, larger_is_worse=False)
    emit("ref_phase_margin_deg", margin)
    emit("ref_loop_gain_db", gain)
    for state, (gain_db, margin_deg, crossover) in figures.items():
        emit(f"ref_loop_gain_{state}_db", gain_db)
        emit(f"ref_phase_margin_{state}_deg", margin_deg)
        emit(f"ref_crossover_{state}_khz", crossover / 1e3)


# -----------------------------------------------------------------------------
# reference start-up
# -----------------------------------------------------------------------------

START_SUPPLY_FRACTION = 0.9
START_TOLERANCE = 0.01
START_FINAL_WINDOW = 0.05


def start_time(time, supply, current):
    """Time from the supply crossing 90 % of its final value to the current
    entering and staying within 1 % of its final value, and that final value.

    The final value is the mean of the last 5 % of the record, which must
    agree with the 5 % before it.
    """
    time = np.asarray(time, dtype=float)
    window = START_FINAL_WINDOW * (time[-1] - time[0])
    final_start = time[-1] - window
    tail = time >= final_start
    before = (time >= final_start - window) & (time < final_start)
    if np.count_nonzero(tail) < 2 or np.count_nonzero(before) < 2:
        raise MeasurementError("the record has too few samples at its end")
    final_supply = float(np.mean(supply[tail]))
    final_current = float(np.mean(current[tail]))
    if final_supply <= 0 or final_current <= 0:
        raise MeasurementError(f"final supply {final_supply} V and current {final_current} A must be positive")

    # A slow drift stays inside a band drawn about its own last mean, so the
    # last two windows must agree to a tenth of the band.
    drift = abs(float(np.mean(current[before])) - final_current)
    if drift > 0.1 * START_TOLERANCE * final_current:
        raise MeasurementError(f"the current still drifts by {1e9 * drift:.2f} nA at the end of the record")

    band = START_TOLERANCE * final_current
    outside = np.nonzero(np.abs(current - final_current) > band)[0]
    if len(outside) and time[outside[-1]] >= final_start:
        raise MeasurementError("the current has not settled by the end of the record")
    settled = time[outside[-1] + 1] if len(outside) else time[0]

    supply_up = crossing(time, supply, START_SUPPLY_FRACTION * final_supply, rising=True)
    return max(settled - supply_up, 0.0), final_current


def reference_start():
    figures = {}
    for ramp in ("slow", "fast"):
        time, v = data(f"start_{ramp}.dat", ["vdd", "iref"])
        figures[ramp] = start_time(time, v["vdd"], v["iref"])
    _, value = worst({ramp: values[0] for ramp, values in figures.items()})
    slow_current, fast_current = figures["slow"][1], figures["fast"][1]
    if abs(slow_current - fast_current) > START_TOLERANCE * max(slow_current, fast_current):
        raise MeasurementError(f"the two ramps settle to different currents, "
                               f"{1e6 * slow_current:.3f} and {1e6 * fast_current:.3f} uA")
    emit("ref_start_ns", 1e9 * value)
    emit("ref_start_slow_ns", 1e9 * figures["slow"][0])
    emit("ref_start_fast_ns", 1e9 * figures["fast"][0])
    emit("iref_ua", 1e6 * fast_current)


BENCHES = {"psat": psat, "wakeup": wakeup, "offstate": offstate, "stress": stress,
           "stability": stability, "chain": chain, "settled": settled, "reference_loop": reference_loop,
           "reference_start": reference_start}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"post: error: expected one of {', '.join(sorted(BENCHES))}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasurementError as error:
        print(f"post: error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
