# =============================================================================
# test_flow.py   slack and route figures from flow logs
# =============================================================================
import pytest

from ridspa import MeasurementError
from ridspa.flow import corner_slacks, route_violations, worst_slack

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0002] Found {antennas} net violations.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net13
\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer Metal2
"""


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_slacks_of_the_named_corner():
    text = "report lines\nslack slow setup 5.3838\nslack slow hold 0.4262\nslack fast setup 9.1\n"
    assert corner_slacks(text, "slow") == (5.3838, 0.4262)


def test_negative_slack_keeps_its_sign():
    text = "slack fast setup 2.5\nslack fast hold -0.0312\n"
    assert corner_slacks(text, "fast") == (2.5, -0.0312)


def test_worst_slack_is_the_least_in_either_order():
    assert worst_slack({"slow": 0.43, "fast": 0.15}) == ("fast", 0.15)
    assert worst_slack({"fast": 0.15, "slow": 0.43}) == ("fast", 0.15)
    assert worst_slack({"slow": -0.2, "fast": 0.15}) == ("slow", -0.2)


@pytest.mark.parametrize("text", [
    "",
    "slack slow setup 5.0\n",
    "slack slow setup 5.0\nslack slow hold nan\n",
    "slack slow setup 5.0\nslack slow hold 1e+30\n",
    "slack slow setup 5.0\nslack slow hold 0.3\nslack slow hold 0.2\n",
    "slack slow setup five\nslack slow hold 0.3\n",
    "slack fast setup 5.0\nslack fast hold 0.3\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(MeasurementError):
        corner_slacks(text, "slow")


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def test_clean_route_counts_zero():
    assert route_violations(ROUTE_LOG.format(count=0, antennas=0), "") == 0


def test_last_counts_are_taken():
    assert route_violations(ROUTE_LOG.format(count=2, antennas=1), 2 * DRC_ENTRY) == 3


def test_count_and_report_must_agree():
    with pytest.raises(MeasurementError):
        route_violations(ROUTE_LOG.format(count=0, antennas=0), DRC_ENTRY)
    with pytest.raises(MeasurementError):
        route_violations(ROUTE_LOG.format(count=2, antennas=0), DRC_ENTRY)


def test_route_log_without_counts_fails():
    with pytest.raises(MeasurementError):
        route_violations("", "")
    with pytest.raises(MeasurementError):
        route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")
