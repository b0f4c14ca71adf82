# =============================================================================
# sequencer.py   verdicts of the self-test around the model
# =============================================================================
import math
import re

import numpy as np

from . import MeasurementError

LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8
LOAD_OHMS = 50.0
ICARUS_FIGURES = ("failures", "reset_unknowns")


def logic_level(value, supply, name):
    """0 or 1 for a node within 20 % of a rail, else an error."""
    if not math.isfinite(value) or supply <= 0:
        raise MeasurementError(f"{name}: no level ({value} V on a {supply} V supply)")
    if value <= LOW_FRACTION * supply:
        return 0
    if value >= HIGH_FRACTION * supply:
        return 1
    raise MeasurementError(f"{name} at {value:.3f} V is not a logic level of a {supply} V supply")


def level_at(time, value, at, supply, name):
    """Logic level of a node at a time inside the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{name}: {at * 1e9:.2f} ns lies outside the record")
    return logic_level(float(np.interp(at, time, value)), supply, name)


def outcome(time, vectors, supply, read_at):
    """DONE and PASS at the reading time, which must lie within the record."""
    if time[-1] < read_at:
        raise MeasurementError(f"the record ends at {time[-1] * 1e9:.2f} ns, "
                               f"before the reading at {read_at * 1e9:.2f} ns")
    done = level_at(time, vectors["done"], read_at, supply, "DONE")
    passed = level_at(time, vectors["pass"], read_at, supply, "PASS")
    return done, passed


def rising_edges(time, value, supply):
    """Times at which a node crosses half the supply upwards."""
    above = value > 0.5 * supply
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(np.interp(0.5 * supply, value[i:i + 2], time[i:i + 2])) for i in index]


def output_dbm(peak_volts):
    """Power of an output fundamental of this peak amplitude into the load."""
    if not math.isfinite(peak_volts) or peak_volts <= 0:
        return -math.inf
    return 10 * math.log10(peak_volts ** 2 / (2 * LOAD_OHMS) / 1e-3)


def disagreements(verdicts):
    """Parts whose DONE and PASS differ from what a tester expects.

    verdicts maps each part to (done, passed, good). A tester expects DONE
    high on every part, and PASS high exactly on a good one.
    """
    if not verdicts:
        raise MeasurementError("no part was run")
    return sorted(name for name, (done, passed, good) in verdicts.items()
                  if done != 1 or passed != int(good))


def icarus_counts(text):
    """failures and reset_unknowns as the Icarus testbench printed them."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in ICARUS_FIGURES:
            continue
        name = match.group(1)
        if name in found:
            raise MeasurementError(f"the testbench printed {name} twice")
        try:
            found[name] = int(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{name} '{match.group(2)}' is no count") from error
        if found[name] < 0:
            raise MeasurementError(f"{name} {found[name]} is negative")
    for name in ICARUS_FIGURES:
        if name not in found:
            raise MeasurementError(f"the testbench printed no {name}")
    return found["failures"], found["reset_unknowns"]
