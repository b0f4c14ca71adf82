# =============================================================================
# flow.py   slack and routing figures from the sequencer flow logs
# =============================================================================
import math
import re

from . import MeasurementError
from .waveform import worst

SLACK_LINE = re.compile(r"^slack (\S+) (setup|hold) (\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


def corner_slacks(text, corner):
    """Setup and hold slack in ns that the timing script printed for one corner."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match or match.group(1) != corner:
            continue
        kind = match.group(2)
        if kind in found:
            raise MeasurementError(f"{corner}: {kind} slack printed twice")
        try:
            value = float(match.group(3))
        except ValueError as error:
            raise MeasurementError(f"{corner}: {kind} slack '{match.group(3)}' is no number") from error
        if not math.isfinite(value) or abs(value) > 1e6:
            raise MeasurementError(f"{corner}: {kind} slack {value} is not a path's slack")
        found[kind] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise MeasurementError(f"{corner}: no {kind} slack in the timing log")
    return found["setup"], found["hold"]


def worst_slack(slacks):
    """The least slack of a dict of corner slacks, as (corner, value)."""
    return worst(slacks, larger_is_worse=False)


def route_violations(route_log, drc_report):
    """Violations left by detailed routing: the router's count and antenna nets.

    The router's last count must match the entries of its DRC report.
    """
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise MeasurementError("the route log holds no violation count")
    routed = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != routed:
        raise MeasurementError(f"the router counts {routed} violations, its report lists {listed}")
    antennas = ANTENNA_COUNT.findall(route_log)
    if not antennas:
        raise MeasurementError("the route log holds no antenna check")
    return routed + int(antennas[-1])
