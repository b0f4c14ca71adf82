# =============================================================================
# test_model_envelope.py   detector fit of the model's envelope run
# =============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from ridspa import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_envelope", ROOT / "benches" / "model_envelope.py")
envelope_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(envelope_bench)


def amplitude(output_dbm):
    return np.sqrt(100 * 1e-3 * 10 ** (np.asarray(output_dbm) / 10))


def test_zero_crossing_in_output_dbm():
    outputs = np.array([-4.0, 0.0, 2.0, 4.0, 8.0])
    difference = 0.04 * (outputs - 1.0)
    assert envelope_bench.zero_crossing_dbm(amplitude(outputs), difference) == pytest.approx(1.0, abs=1e-9)


def test_zero_crossing_needs_a_rising_zero():
    outputs = np.array([0.0, 2.0, 4.0])
    with pytest.raises(MeasurementError):
        envelope_bench.zero_crossing_dbm(amplitude(outputs), 0.04 * (outputs + 1.0))
    with pytest.raises(MeasurementError):
        envelope_bench.zero_crossing_dbm(amplitude(outputs), -0.04 * (outputs - 1.0))


def test_detector_curve_recovers_a_known_follower():
    levels_at = amplitude([-4.0, 0.8, 5.2, 10.6, 12.3])
    idle = 0.036
    levels = idle + np.sqrt((0.62 * levels_at) ** 2 + 0.17 ** 2) - 0.17
    fitted = envelope_bench.detector_curve(levels_at, levels, idle)
    assert fitted["vdet_gain"] == pytest.approx(0.62, rel=1e-4)
    assert fitted["vdet_knee"] == pytest.approx(0.17, rel=1e-4)


def test_relative_db_against_the_level_before_the_edge():
    centres = np.linspace(0.0, 10e-9, 101)
    amplitudes = np.where(centres < 5e-9, 2.0, 0.2)
    relative = envelope_bench.relative_db(centres, amplitudes, 5e-9)
    assert relative[0] == pytest.approx(0.0, abs=1e-9)
    assert relative[-1] == pytest.approx(-20.0, abs=1e-9)
    floored = envelope_bench.relative_db(centres, np.where(centres < 5e-9, 2.0, 0.0), 5e-9)
    assert floored[-1] == pytest.approx(envelope_bench.FLOOR_DB)
