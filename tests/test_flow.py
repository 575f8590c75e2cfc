# ------------------------------------------------------------
# test_flow.py  flow figures from report excerpts
# ------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def slack_log(corner, setup, hold):
    return f"corner {corner} setup_ns {setup}\ncorner {corner} hold_ns {hold}\n"


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

def test_figures_of_a_run_with_violations():
    values = run_flow.figures(case("route_drc_two.rpt"), case("route_two.log"), case("antennas_one.log"),
                              {"slow": case("timing_slow.log"), "fast": case("timing_fast.log")})
    assert values["routing_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["violations"] == 3
    assert values["slack_slow_ns"] == pytest.approx(-0.312)
    assert values["slack_fast_ns"] == pytest.approx(0.042)


def test_clean_route_counts_zero():
    assert run_flow.routing_violations("", case("route_clean.log")) == 0
    assert run_flow.antenna_violations(case("antennas_clean.log")) == 0


def test_last_route_count_is_the_one_checked():
    # The log's earlier iterations count 3, its last 2, as the report lists.
    assert run_flow.routing_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2
    with pytest.raises(FlowError):
        run_flow.routing_violations(case("route_drc_two.rpt"), case("route_clean.log"))


def test_printed_names_and_values():
    text = run_flow.format_figures({"violations": 3, "slack_slow_ns": -0.312})
    assert text.splitlines() == ["violations = 3", "slack_slow_ns = -0.3120"]


# ------------------------------------------------------------
# Worst of setup and hold
# ------------------------------------------------------------

@pytest.mark.parametrize("setup, hold, worst", [
    (-0.5, 0.25, -0.5),
    (0.25, -0.5, -0.5),
    (0.8, 0.1, 0.1),
    (0.1, 0.8, 0.1),
])
def test_worst_of_setup_and_hold(setup, hold, worst):
    logs = {"slow": slack_log("slow", setup, hold), "fast": slack_log("fast", 1.0, 1.0)}
    values = run_flow.figures("", case("route_clean.log"), case("antennas_clean.log"), logs)
    assert values["slack_slow_ns"] == pytest.approx(worst)
    assert values["slack_fast_ns"] == pytest.approx(1.0)


def test_corners_are_not_swapped():
    logs = {"slow": slack_log("slow", -0.2, 0.3), "fast": slack_log("fast", 0.6, 0.05)}
    values = run_flow.figures("", case("route_clean.log"), case("antennas_clean.log"), logs)
    assert values["slack_slow_ns"] == pytest.approx(-0.2)
    assert values["slack_fast_ns"] == pytest.approx(0.05)


# ------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------

def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        run_flow.routing_violations(case("route_drc_garbled.rpt"), case("route_two.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        run_flow.routing_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_log_without_counts_fails():
    with pytest.raises(FlowError):
        run_flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(FlowError):
        run_flow.antenna_violations("")


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup_ns 0.5\n",
    "corner slow setup_ns 0.5\ncorner slow setup_ns 0.4\ncorner slow hold_ns 0.1\n",
    "corner fast setup_ns 0.5\ncorner fast hold_ns 0.1\n",
    "corner slow setup_ns 1e+30\ncorner slow hold_ns 0.1\n",
    "corner slow setup_ns nan\ncorner slow hold_ns 0.1\n",
])
def test_bad_timing_log_fails(text):
    with pytest.raises(FlowError):
        run_flow.corner_slack(text, "slow")


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        run_flow.figures("", case("route_clean.log"), case("antennas_clean.log"),
                         {"slow": case("timing_slow.log")})


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run_flow.read(tmp_path / "5_route_drc.rpt")
