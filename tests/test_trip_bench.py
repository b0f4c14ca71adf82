# =============================================================================
# test_trip_bench.py   trip bench code on a stand-in simulator
# =============================================================================
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from ridspa import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trip_bench", ROOT / "benches" / "trip.py")
trip_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trip_bench)

SUPPLY = 1.2
CARRIER = 24.125e9


def output_dbm(drive_dbm):
    return drive_dbm + 18.5 - 3.0 * np.log1p(np.exp((drive_dbm + 10.0) / 3.0))


class StandIn:
    """Answers the bench's commands with waveforms of a known part."""

    def __init__(self, flag_turns_dbm, zero_dbm, output_error_db=0.0, nan_at=None):
        self.flag_turns_dbm = flag_turns_dbm
        self.zero_dbm = zero_dbm
        self.output_error_db = output_error_db
        self.nan_at = nan_at
        self.drive = None
        self.clock_edge = None
        self.stop = trip_bench.READ_STOPS[-1]
        self.end = trip_bench.READ_STOPS[-1]
        self.breakpoint = None
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        match = re.match(r"alterparam pin_dbm=(\S+)", text)
        if match:
            self.drive = float(match.group(1))
        match = re.match(r"alterparam clock_edge=(\S+)", text)
        if match:
            self.clock_edge = float(match.group(1))
        match = re.match(r"stop when time > (\S+)", text)
        if match:
            self.breakpoint = float(match.group(1))
        if text == "delete all":
            self.breakpoint = None
        match = re.match(r"tran \S+ (\S+)", text)
        if match:
            self.end = float(match.group(1))
            self.stop = self.breakpoint or self.end
        if text == "resume":
            self.stop = self.breakpoint or self.end
        if text.startswith("wrdata"):
            self.write(Path(text.split()[1]))
        return []

    def write(self, path):
        time = np.arange(0.0, self.stop, 0.5e-12)
        output = float(output_dbm(self.drive)) + self.output_error_db
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (output / 10))
        rfout = amplitude * np.sin(2 * np.pi * CARRIER * time)
        if self.nan_at is not None and abs(self.drive - self.nan_at) < 1e-6:
            rfout[len(rfout) // 2] = np.nan
        strobe_at = self.clock_edge + 0.25e-9
        strobe = np.where(time > strobe_at, SUPPLY, 0.0)
        high = output >= self.flag_turns_dbm
        flag = np.where((time > strobe_at + 0.3e-9) & high, SUPPLY, 0.0)
        difference = np.full_like(time, 0.038 * (output - self.zero_dbm))
        decision = np.where(time > strobe_at + 0.2e-9, -SUPPLY if high else SUPPLY, 0.0)
        columns = []
        for vector in (rfout, flag, strobe, difference, decision):
            columns += [time, vector]
        np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("flag_turns, zero", [(2.7, 2.7), (3.1, 2.8), (4.45, 4.6)])
def test_bench_finds_the_flag_turn(tmp_path, flag_turns, zero):
    trip, steps = trip_bench.search(StandIn(flag_turns, zero), tmp_path, SUPPLY)
    assert trip == pytest.approx(flag_turns, abs=0.05)
    assert steps[0][0] == trip_bench.LOW_DRIVE_DBM and steps[1][0] == trip_bench.HIGH_DRIVE_DBM


def test_bench_reads_the_output_power_in_dbm(tmp_path):
    # An output read 3 dB off moves the found trip by exactly that
    trip, _ = trip_bench.search(StandIn(3.0, 3.0, output_error_db=3.0), tmp_path, SUPPLY)
    assert trip == pytest.approx(3.0, abs=0.05)
    standin = StandIn(3.0, 3.0)
    standin.drive = -16.0
    standin.clock_edge = trip_bench.CLOCK_EDGE_AT
    path = tmp_path / "one.dat"
    standin.write(path)
    flag, output, difference = trip_bench.read_step(path, SUPPLY)
    assert output == pytest.approx(float(output_dbm(-16.0)), abs=0.01)
    assert difference == pytest.approx(0.038 * (float(output_dbm(-16.0)) - 3.0), abs=1e-6)
    assert flag == int(output >= 3.0)


def test_bench_resets_and_reruns_every_read(tmp_path):
    standin = StandIn(3.0, 3.0)
    _, steps = trip_bench.search(standin, tmp_path, SUPPLY)
    assert sum(text == "reset" for text in standin.commands) == len(steps)
    assert sum(text.startswith("tran") for text in standin.commands) == len(steps)


def test_bench_refuses_a_nan_at_a_bracket(tmp_path):
    with pytest.raises(MeasurementError):
        trip_bench.search(StandIn(3.0, 3.0, nan_at=trip_bench.HIGH_DRIVE_DBM), tmp_path, SUPPLY)


def test_bench_refuses_a_read_that_wrote_nothing(tmp_path):
    class Silent(StandIn):
        def write(self, path):
            pass
    with pytest.raises(MeasurementError):
        trip_bench.search(Silent(3.0, 3.0), tmp_path, SUPPLY)


def test_bench_refuses_an_undecided_comparator(tmp_path):
    class Undecided(StandIn):
        def write(self, path):
            super().write(path)
            data = np.loadtxt(path)
            data[:, 9] = 0.0
            np.savetxt(path, data)
    with pytest.raises(MeasurementError, match="not decided"):
        trip_bench.search(Undecided(3.0, 3.0), tmp_path, SUPPLY)


def test_bench_runs_a_slow_decision_on(tmp_path):
    class Slow(StandIn):
        """Reads within 0.3 dB of the turn decide only 6 ns into the record."""

        def write(self, path):
            super().write(path)
            if abs(float(output_dbm(self.drive)) - self.flag_turns_dbm) < 0.3:
                data = np.loadtxt(path)
                data[data[:, 0] < 6e-9, 9] = 0.0
                np.savetxt(path, data)
    standin = Slow(3.0, 3.0)
    trip, steps = trip_bench.search(standin, tmp_path, SUPPLY)
    assert trip == pytest.approx(3.0, abs=0.05)
    assert sum(text.startswith("tran") for text in standin.commands) == len(steps)
    assert "resume" in standin.commands


def test_bench_waits_for_the_flag_to_follow_the_decision(tmp_path):
    class Lagging(StandIn):
        """High reads set FLAG only 6 ns into the record, long after the decision."""

        def write(self, path):
            super().write(path)
            data = np.loadtxt(path)
            data[data[:, 0] < 6e-9, 3] = 0.0
            np.savetxt(path, data)
    standin = Lagging(3.0, 3.0)
    trip, steps = trip_bench.search(standin, tmp_path, SUPPLY)
    assert trip == pytest.approx(3.0, abs=0.05)
    assert "resume" in standin.commands


def test_bench_refuses_a_flag_against_the_decision(tmp_path):
    class Stuck(StandIn):
        def write(self, path):
            super().write(path)
            data = np.loadtxt(path)
            data[:, 3] = 0.0
            np.savetxt(path, data)
    with pytest.raises(MeasurementError, match="not followed"):
        trip_bench.search(Stuck(3.0, 3.0), tmp_path, SUPPLY)


def test_bench_runs_on_while_flag_is_between_levels(tmp_path):
    class Midway(StandIn):
        """FLAG of the reads near the turn sits at half the supply until 6 ns."""

        def write(self, path):
            super().write(path)
            if abs(float(output_dbm(self.drive)) - self.flag_turns_dbm) < 0.3:
                data = np.loadtxt(path)
                data[(data[:, 0] > 2.8e-9) & (data[:, 0] < 6e-9), 3] = 0.5 * SUPPLY
                np.savetxt(path, data)
    standin = Midway(3.0, 3.0)
    trip, steps = trip_bench.search(standin, tmp_path, SUPPLY)
    assert trip == pytest.approx(3.0, abs=0.05)
    assert "resume" in standin.commands


def test_bench_refuses_a_flag_left_between_levels(tmp_path):
    class Midway(StandIn):
        def write(self, path):
            super().write(path)
            data = np.loadtxt(path)
            data[data[:, 0] > 2.8e-9, 3] = 0.5 * SUPPLY
            np.savetxt(path, data)
    with pytest.raises(MeasurementError, match="not a logic level"):
        trip_bench.search(Midway(3.0, 3.0), tmp_path, SUPPLY)


def test_bench_strobes_only_the_bracket_reads_early(tmp_path):
    # The two bracket reads strobe once the output has settled, with the
    # coarse step; every read near the turn waits for VDET, at the fine step
    standin = StandIn(3.0, 3.0)
    _, steps = trip_bench.search(standin, tmp_path, SUPPLY)
    reads = []
    for text in standin.commands:
        if text.startswith("alterparam clock_edge="):
            reads.append({"edge": float(text.split("=")[1])})
        if text.startswith("tran"):
            reads[-1]["step"] = text.split()[-1]
    assert len(reads) == len(steps)
    assert [read["edge"] for read in reads[:2]] == [trip_bench.BRACKET_CLOCK_EDGE_AT] * 2
    assert all(read["step"] == trip_bench.COARSE_STEP for read in reads[:2])
    assert all(read["edge"] == trip_bench.CLOCK_EDGE_AT for read in reads[2:])
    assert all(read["step"] == trip_bench.FINE_STEP for read in reads[2:])
