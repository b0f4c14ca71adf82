# =============================================================================
# search.py   trip-point search on a settled drive level
# =============================================================================
import math

from . import MeasurementError

LOCATE_READS = 1
LOCATE_CLOSE_V = 1.5e-3
JUMP_V = 8e-3
LOCAL_V = 10e-3
INTERPOLATE_DB = 3.0
MIN_GAIN = 0.5


class Read:
    def __init__(self, drive, flag, output, difference):
        self.drive = drive
        self.flag = flag
        self.output = output
        self.difference = difference


class Bracket:
    """The highest drive read low and the lowest drive read high so far."""

    def __init__(self, low, high):
        self.low = low
        self.high = high

    def width_db(self):
        return self.high.output - self.low.output

    def inside(self, drive):
        span = self.high.drive - self.low.drive
        return self.low.drive + 1e-3 * span < drive < self.high.drive - 1e-3 * span

    def take(self, read):
        if read.flag is None:
            return
        if not self.inside(read.drive):
            raise MeasurementError(f"read at {read.drive:.3f} dBm lies outside the bracket")
        if read.flag:
            self.high = read
        else:
            self.low = read


def find_trip(evaluate, low_drive, high_drive, resolution_db=0.1, low_bracket_dbm=-2.0,
              high_bracket_dbm=8.0, max_steps=16, probe=None, bracket=None):
    """Find the output power at which the flag turns high.

    `evaluate(drive)` returns (flag, output_dbm, difference) for one settled
    drive level, where difference is VDET - VREF ahead of the strobe, or None.
    `bracket(drive)` does the same for the two bracket reads, and
    `probe(drive)` returns (output_dbm, difference) from a read with no strobe;
    both default to `evaluate`.

    The search has a value only if the flag reads low at the low drive with
    the output at or below `low_bracket_dbm`, and high at the high drive with
    the output at or above `high_bracket_dbm`. It ends on two reads, one low
    and one high, whose outputs lie within `resolution_db`, and returns the
    midpoint of those outputs with the log of every read.

    The difference only proposes the drive to read next: the comparator's own
    offset decides where the flag turns, so only flagged reads narrow the
    bracket, and its width alone ends the search.
    """
    steps = []

    def checked(drive, flag, output, difference):
        if flag is not None and (flag not in (0, 1) or isinstance(flag, float) and not flag.is_integer()):
            raise MeasurementError(f"flag at drive {drive} is {flag!r}, not 0 or 1")
        output = float(output)
        if not math.isfinite(output):
            raise MeasurementError(f"output at drive {drive} is {output}")
        if difference is not None:
            difference = float(difference)
            if not math.isfinite(difference):
                raise MeasurementError(f"VDET - VREF at drive {drive} is {difference}")
        read = Read(drive, None if flag is None else int(flag), output, difference)
        steps.append((drive, read.flag, output, difference))
        if len(steps) > max_steps:
            raise MeasurementError(f"not resolved to {resolution_db} dB in {max_steps} reads")
        return read

    def run(drive, reader=evaluate):
        result = reader(drive)
        try:
            flag, output, difference = result
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"read at drive {drive} gave {result!r}") from error
        if flag is None:
            raise MeasurementError(f"read at drive {drive} gave no flag")
        return checked(drive, flag, output, difference)

    def run_probe(drive):
        if probe is None:
            return run(drive)
        result = probe(drive)
        try:
            output, difference = result
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"probe at drive {drive} gave {result!r}") from error
        return checked(drive, None, output, difference)

    low = run(low_drive, bracket or evaluate)
    if low.flag != 0 or low.output > low_bracket_dbm:
        raise MeasurementError(
            f"low bracket fails: flag {low.flag} at {low.output:.2f} dBm "
            f"(needs flag 0 at or below {low_bracket_dbm} dBm)")
    high = run(high_drive, bracket or evaluate)
    if high.flag != 1 or high.output < high_bracket_dbm:
        raise MeasurementError(
            f"high bracket fails: flag {high.flag} at {high.output:.2f} dBm "
            f"(needs flag 1 at or above {high_bracket_dbm} dBm)")
    if high.output <= low.output:
        raise MeasurementError("the output does not rise with the drive")

    edges = Bracket(low, high)
    reads = [low, high]

    # Locate the zero of VDET - VREF
    for _ in range(LOCATE_READS):
        drive = drive_for(reads, zero_output(reads))
        if drive is None or not edges.inside(drive):
            break
        read = run_probe(drive)
        edges.take(read)
        reads.append(read)
        if abs(read.difference) <= LOCATE_CLOSE_V:
            break

    # Step across the flag's turn. The comparator's offset puts the turn a few
    # steps from the zero at most, so the search walks from the first read in
    # steps just under the resolution, doubles the step after three steps
    # that found the same flag, and halves a bracket whose ends are both near
    # reads.
    step_db = 0.9 * resolution_db
    last = None
    streak = 0
    while edges.width_db() > resolution_db:
        zero = zero_output(reads)
        output = zero
        if last is not None:
            direction = -1 if last.flag else 1
            streak = streak + 1 if streak and direction == heading else 1
            heading = direction
            size = step_db * 2 ** max(0, streak - 3)
            far = last.difference is not None and abs(last.difference) > JUMP_V
            if zero is None or not far or (zero - last.output) * direction <= size:
                output = last.output + direction * size
            if edges.low is not low and edges.high is not high:
                output = 0.5 * (edges.low.output + edges.high.output)
        drive = drive_for(reads, output)
        if drive is None or not edges.inside(drive):
            drive = 0.5 * (edges.low.drive + edges.high.drive)
        read = run(drive)
        edges.take(read)
        reads.append(read)
        last = read

    trip = 0.5 * (edges.low.output + edges.high.output)
    return trip, steps


def amplitude(output_dbm):
    """Peak volts into 50 ohm of an output power in dBm."""
    return math.sqrt(0.1 * 10 ** (output_dbm / 10))


def zero_output(reads):
    """Output at which VDET - VREF crosses zero, by a secant in output amplitude.

    A peak detector moves nearly linearly with the amplitude it reads, so the
    secant runs in volts, through the two reads nearest zero when both lie
    within LOCAL_V of it, and otherwise through the nearest on either side.
    """
    known = [read for read in reads if read.difference is not None]
    below = [read for read in known if read.difference < 0]
    above = [read for read in known if read.difference >= 0]
    if not below or not above:
        return None
    first, second = sorted(known, key=lambda read: abs(read.difference))[:2]
    if abs(second.difference) > LOCAL_V:
        first = max(below, key=lambda read: read.difference)
        second = min(above, key=lambda read: read.difference)
    if first.output == second.output or first.difference == second.difference:
        return None
    low, high = amplitude(first.output), amplitude(second.output)
    slope = (second.difference - first.difference) / (high - low)
    if slope <= 0:
        return None
    zero = low - first.difference / slope
    if zero <= 0:
        return None
    return 10 * math.log10(zero ** 2 / 0.1)


def drive_for(reads, output):
    """Drive for an output level, from the reads nearest it on either side.

    Reads closer than INTERPOLATE_DB in output are joined by a straight line.
    Below every read near the level, where the two lowest reads above it lie
    near each other, the lower is stepped down along their gain, held within
    MIN_GAIN and 1. Otherwise the read below is stepped up at unit gain, which
    a compressing stage never exceeds, so a far proposal falls short and not
    past the turn.
    """
    if output is None:
        return None
    below = [read for read in reads if read.output <= output]
    above = [read for read in reads if read.output > output]
    under = max(below, key=lambda read: read.output) if below else None
    over = min(above, key=lambda read: read.output) if above else None
    if under is not None and over is not None and over.output - under.output <= INTERPOLATE_DB:
        if over.drive <= under.drive:
            return None
        share = (output - under.output) / (over.output - under.output)
        return under.drive + share * (over.drive - under.drive)
    if over is not None and over.output - output <= INTERPOLATE_DB:
        higher = [read for read in above if read.output > over.output]
        step = min(higher, key=lambda read: read.output) if higher else None
        if step is not None and step.output - over.output <= INTERPOLATE_DB and step.drive > over.drive:
            gain = (step.output - over.output) / (step.drive - over.drive)
            return over.drive - (over.output - output) / min(1.0, max(MIN_GAIN, gain))
    if under is not None:
        return under.drive + (output - under.output)
    return None
