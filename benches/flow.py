#!/usr/bin/env python3
# =============================================================================
# flow.py   routed sequencer slack and violations
# =============================================================================
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ridspa import MeasurementError                                  # noqa: E402
from ridspa.flow import corner_slacks, route_violations, worst_slack  # noqa: E402

WORK = ROOT / "build/flow"
LOGS = WORK / "logs/ihp-sg13g2/ridspa_selftest/base"
REPORTS = WORK / "reports/ihp-sg13g2/ridspa_selftest/base"
CORNERS = ("slow", "fast")


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def main():
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "flow"])
    if result.returncode != 0:
        print(f"flow: make flow failed with status {result.returncode}", file=sys.stderr)
        return 1

    try:
        setup, hold = {}, {}
        for corner in CORNERS:
            setup[corner], hold[corner] = corner_slacks(read(WORK / f"slack_{corner}.log"), corner)
        violations = route_violations(read(LOGS / "5_2_route.log"), read(REPORTS / "5_route_drc.rpt"))
    except MeasurementError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst_slack(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst_slack(hold)[1]:.4f}")
    print(f"route_violations = {violations}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
