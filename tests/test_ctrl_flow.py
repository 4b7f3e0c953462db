import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("ctrl_flow", ROOT / "scripts/ctrl_flow.py")
ctrl_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_flow)


# ROUTE LOG

ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {final}.
"""


def test_last_iteration_counts():
    assert ctrl_flow.route_violations(ROUTE.format(final=0)) == 0
    assert ctrl_flow.route_violations(ROUTE.format(final=2)) == 2


@pytest.mark.parametrize("log", ["", "    Completing 100% with 0 violations.\n",
                                 "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.route_violations(log)


# LIBERTY CORNERS

def test_corners_from_the_report_log():
    log = "read_liberty -corner slow /kit/ss.lib\nread_liberty -corner fast /kit/ff.lib\nread_db x.odb\n"
    assert ctrl_flow.liberty_corners(log) == {"slow": "/kit/ss.lib", "fast": "/kit/ff.lib"}
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.liberty_corners("read_liberty /kit/tt.lib\n")


# SLACK

@pytest.mark.parametrize("setup, hold, worst", [("6.2910", "12.8531", 6.291), ("12.8531", "6.2910", 6.291),
                                                ("-0.0500", "0.2000", -0.05), ("0.3000", "-0.1000", -0.1)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    report = f"worst slack max {setup}\nworst slack min {hold}\n"
    assert ctrl_flow.worst_slack(report, "slow") == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("report", [
    "",
    "worst slack max 6.29\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 6.29\nworst slack min nan\n",
    "worst slack max 6.29\nworst slack min 1.2.3\n",
    "worst slack max 6.29\nworst slack max 5.00\nworst slack min 12.0\n",
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slack(report, "fast")
