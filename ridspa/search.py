# =============================================================================
# search.py   trip-point search on a settled drive level
# =============================================================================
import math

from . import MeasurementError


class Bracket:
    """The highest drive read low and the lowest drive read high so far."""

    def __init__(self, low, high):
        self.low = low
        self.high = high

    def width_db(self):
        return self.high.output - self.low.output

    def take(self, read):
        if read.flag:
            if read.drive >= self.high.drive:
                raise MeasurementError(f"flag high at {read.drive:.3f} dBm but not inside the bracket")
            self.high = read
        else:
            if read.drive <= self.low.drive:
                raise MeasurementError(f"flag low at {read.drive:.3f} dBm but not inside the bracket")
            self.low = read


class Read:
    def __init__(self, drive, flag, output, difference):
        self.drive = drive
        self.flag = flag
        self.output = output
        self.difference = difference


def find_trip(evaluate, low_drive, high_drive, resolution_db=0.1, low_bracket_dbm=-2.0,
              high_bracket_dbm=8.0, max_steps=16):
    """Find the output power at which the flag turns high.

    `evaluate(drive)` returns (flag, output_dbm, difference) for one settled
    drive level, where difference is VDET - VREF ahead of the strobe, or None.
    The search has a value only if the flag reads low at the low drive with
    the output at or below `low_bracket_dbm`, and high at the high drive with
    the output at or above `high_bracket_dbm`. It ends on two reads, one low
    and one high, whose outputs lie within `resolution_db`, and returns the
    midpoint of those outputs with the log of every read.

    The difference only proposes the drive to read next. The comparator's own
    offset decides where the flag turns, so every proposal is checked by a
    read, and the width of the bracket between reads is what ends the search.
    """
    steps = []

    def run(drive):
        result = evaluate(drive)
        try:
            flag, output, difference = result
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"read at drive {drive} gave {result!r}") from error
        if flag not in (0, 1) or isinstance(flag, float) and not flag.is_integer():
            raise MeasurementError(f"flag at drive {drive} is {flag!r}, not 0 or 1")
        output = float(output)
        if not math.isfinite(output):
            raise MeasurementError(f"output at drive {drive} is {output}")
        if difference is not None:
            difference = float(difference)
            if not math.isfinite(difference):
                raise MeasurementError(f"VDET - VREF at drive {drive} is {difference}")
        read = Read(drive, int(flag), output, difference)
        steps.append((drive, read.flag, output, difference))
        if len(steps) > max_steps:
            raise MeasurementError(f"not resolved to {resolution_db} dB in {max_steps} reads")
        return read

    low = run(low_drive)
    if low.flag != 0 or low.output > low_bracket_dbm:
        raise MeasurementError(
            f"low bracket fails: flag {low.flag} at {low.output:.2f} dBm "
            f"(needs flag 0 at or below {low_bracket_dbm} dBm)")
    high = run(high_drive)
    if high.flag != 1 or high.output < high_bracket_dbm:
        raise MeasurementError(
            f"high bracket fails: flag {high.flag} at {high.output:.2f} dBm "
            f"(needs flag 1 at or above {high_bracket_dbm} dBm)")
    if high.output <= low.output:
        raise MeasurementError("the output does not rise with the drive")

    bracket = Bracket(low, high)
    reads = [low, high]
    target = 0.8 * resolution_db
    last = None
    step_db = None
    while bracket.width_db() > resolution_db:
        drive = propose(bracket, reads, last, step_db)
        read = run(drive)
        bracket.take(read)
        reads.append(read)
        if step_db is not None:
            step_db = 2 * step_db if read.flag == last.flag else 0.0
        elif distance_db(reads, read) <= 1.5 * target:
            step_db = target
        last = read

    trip = 0.5 * (bracket.low.output + bracket.high.output)
    return trip, steps


def propose(bracket, reads, last, step_db):
    """Next drive to read, always strictly inside the bracket.

    The zero of VDET - VREF is read first. The search then steps across the
    flag by about the resolution, with doubling steps while the flag keeps its
    value, and halves the bracket once both flag values lie close together.
    """
    low, high = bracket.low, bracket.high
    span = high.drive - low.drive

    if step_db is None:
        drive = drive_for(reads, zero_output(reads))
    elif step_db == 0.0:
        drive = None
    else:
        output = last.output - step_db if last.flag else last.output + step_db
        drive = drive_for(reads, output)

    if drive is None or not low.drive + 1e-3 * span < drive < high.drive - 1e-3 * span:
        drive = 0.5 * (low.drive + high.drive)
    return drive


def zero_output(reads):
    """Output at which VDET - VREF crosses zero, by a secant in output dB.

    The secant runs through the reads nearest zero on either side of it,
    because the difference is close to linear in output dB only near its zero
    and the detector does not conduct at the low bracket.
    """
    known = [read for read in reads if read.difference is not None]
    below = [read for read in known if read.difference < 0]
    above = [read for read in known if read.difference >= 0]
    if not below or not above:
        return None
    under = max(below, key=lambda read: read.difference)
    over = min(above, key=lambda read: read.difference)
    if over.output <= under.output or over.difference == under.difference:
        return None
    slope = (over.difference - under.difference) / (over.output - under.output)
    return under.output - under.difference / slope


def distance_db(reads, read):
    """Distance of a read from the zero of VDET - VREF, in output dB."""
    zero = zero_output(reads)
    return 0.0 if zero is None else abs(read.output - zero)


def drive_for(reads, output):
    """Drive for an output level, from the two reads nearest it in output."""
    if output is None:
        return None
    first, second = sorted(reads, key=lambda read: abs(read.output - output))[:2]
    if first.output == second.output or first.drive == second.drive:
        return None
    gain = (first.output - second.output) / (first.drive - second.drive)
    if gain <= 0:
        return None
    return first.drive + (output - first.output) / gain
