# =============================================================================
# test_sequencer.py   part verdicts and Icarus counts
# =============================================================================
import math

import numpy as np
import pytest

from ridspa import MeasurementError
from ridspa.sequencer import (disagreements, icarus_counts, level_at, logic_level, outcome,
                              output_dbm, rising_edges)

SUPPLY = 1.2


def record(done_at, pass_level):
    """DONE rising at done_at, PASS held at pass_level, over 80 ns."""
    time = np.linspace(0, 80e-9, 801)
    done = np.where(time > done_at, SUPPLY, 0.0)
    passed = np.where(time > done_at, pass_level, 0.0)
    return time, {"done": done, "pass": passed}


# -----------------------------------------------------------------------------
# Logic levels
# -----------------------------------------------------------------------------

def test_levels_near_the_rails():
    assert logic_level(0.05, SUPPLY, "X") == 0
    assert logic_level(1.15, SUPPLY, "X") == 1
    assert logic_level(0.24, SUPPLY, "X") == 0
    assert logic_level(0.96, SUPPLY, "X") == 1


@pytest.mark.parametrize("value", [0.3, 0.6, 0.9, math.nan])
def test_level_between_the_rails_fails(value):
    with pytest.raises(MeasurementError):
        logic_level(value, SUPPLY, "X")


def test_outcome_read_at_the_end():
    time, vectors = record(72e-9, SUPPLY)
    assert outcome(time, vectors, SUPPLY, 75e-9) == (1, 1)
    time, vectors = record(72e-9, 0.0)
    assert outcome(time, vectors, SUPPLY, 75e-9) == (1, 0)


def test_outcome_before_done_reads_low():
    time, vectors = record(78e-9, SUPPLY)
    assert outcome(time, vectors, SUPPLY, 75e-9) == (0, 0)


def test_short_record_fails():
    time, vectors = record(72e-9, SUPPLY)
    with pytest.raises(MeasurementError):
        outcome(time, vectors, SUPPLY, 90e-9)
    with pytest.raises(MeasurementError):
        level_at(time, vectors["done"], -1e-9, SUPPLY, "DONE")


def test_rising_edges_only():
    time = np.linspace(0, 70e-9, 7001)
    strobe = np.where(((time > 32e-9) & (time < 42e-9)) | ((time > 62e-9) & (time < 69e-9)), SUPPLY, 0.0)
    edges = rising_edges(time, strobe, SUPPLY)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(32e-9, abs=0.02e-9)
    assert edges[1] == pytest.approx(62e-9, abs=0.02e-9)
    assert rising_edges(time, SUPPLY - strobe, SUPPLY)[0] == pytest.approx(42e-9, abs=0.02e-9)


def test_output_power_of_a_known_peak():
    assert output_dbm(0.3162278) == pytest.approx(0.0, abs=1e-4)
    assert output_dbm(0.4467) == pytest.approx(3.0, abs=0.01)
    assert output_dbm(0.0) == -math.inf


# -----------------------------------------------------------------------------
# Verdicts
# -----------------------------------------------------------------------------

def test_every_part_as_a_tester_decides():
    verdicts = {"good": (1, 1, True), "no_output": (1, 0, False), "flag_stuck_high": (1, 0, False)}
    assert disagreements(verdicts) == []


def test_good_part_rejected_and_bad_part_taken_both_count():
    verdicts = {"good": (1, 0, True), "no_power_down": (1, 1, False), "low_drive": (1, 0, False)}
    assert disagreements(verdicts) == ["good", "no_power_down"]


def test_missing_done_counts_on_any_part():
    assert disagreements({"good": (0, 1, True)}) == ["good"]
    assert disagreements({"no_output": (0, 0, False)}) == ["no_output"]


def test_no_part_fails():
    with pytest.raises(MeasurementError):
        disagreements({})


# -----------------------------------------------------------------------------
# Icarus counts
# -----------------------------------------------------------------------------

def test_counts_as_printed():
    text = "FAIL 120.0 ns: PASS is 0, expected 1\nfailures = 3\nreset_unknowns = 1\n"
    assert icarus_counts(text) == (3, 1)


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "reset_unknowns = 0\n",
    "failures = 0\nfailures = 1\nreset_unknowns = 0\n",
    "failures = x\nreset_unknowns = 0\n",
    "failures = -1\nreset_unknowns = 0\n",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(MeasurementError):
        icarus_counts(text)
