# =============================================================================
# search.py   trip-point bisection on a settled drive level
# =============================================================================
from . import MeasurementError


def find_trip(evaluate, low_drive, high_drive, resolution_db=0.1, low_bracket_dbm=-2.0,
              high_bracket_dbm=8.0, max_steps=40):
    """Bisect the drive level at which the flag turns high.

    `evaluate(drive)` returns (flag, output_dbm) for one settled drive level.
    The search has a value only if the flag is low at the low drive with the
    output at or below `low_bracket_dbm`, and high at the high drive with the
    output at or above `high_bracket_dbm`. It halves the drive interval until
    the outputs at its two ends lie within `resolution_db`, and returns the
    midpoint of those outputs with the log of every step.
    """
    steps = []

    def run(drive):
        flag, output = evaluate(drive)
        if flag not in (0, 1, True, False):
            raise MeasurementError(f"flag at drive {drive} is {flag!r}, not 0 or 1")
        steps.append((drive, int(flag), float(output)))
        return int(flag), float(output)

    low_flag, low_output = run(low_drive)
    if low_flag != 0 or low_output > low_bracket_dbm:
        raise MeasurementError(
            f"low bracket fails: flag {low_flag} at {low_output:.2f} dBm "
            f"(needs flag 0 at or below {low_bracket_dbm} dBm)")
    high_flag, high_output = run(high_drive)
    if high_flag != 1 or high_output < high_bracket_dbm:
        raise MeasurementError(
            f"high bracket fails: flag {high_flag} at {high_output:.2f} dBm "
            f"(needs flag 1 at or above {high_bracket_dbm} dBm)")

    for _ in range(max_steps):
        if high_output - low_output <= resolution_db:
            return 0.5 * (low_output + high_output), steps
        middle = 0.5 * (low_drive + high_drive)
        flag, output = run(middle)
        if flag:
            high_drive, high_output = middle, output
        else:
            low_drive, low_output = middle, output
    raise MeasurementError(f"not resolved to {resolution_db} dB in {max_steps} steps")
