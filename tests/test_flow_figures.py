# ------------------------------------------------------------------------------
# test_flow_figures.py   routing and slack figures of the sequencer flow
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
from flow_figures import ReportError, corner_slacks, route_violations  # noqa: E402


# ==============================================================================
# Route violations
# ==============================================================================
def test_clean_route_has_no_violation():
    assert route_violations(CASES / "flow_route_clean.json") == 0


def test_route_violations_add_drc_and_antenna():
    assert route_violations(CASES / "flow_route_dirty.json") == 5


def test_route_without_drc_count_fails():
    with pytest.raises(ReportError, match="drc_errors"):
        route_violations(CASES / "flow_route_no_drc.json")


def test_missing_route_report_fails():
    with pytest.raises(ReportError):
        route_violations(CASES / "flow_route_absent.json")


def test_text_route_report_fails():
    with pytest.raises(ReportError):
        route_violations(CASES / "flow_slow.rpt")


# ==============================================================================
# Slack
# ==============================================================================
def test_known_slack():
    figures = corner_slacks(CASES / "flow_slow.rpt", "slow")
    assert figures["setup"] == pytest.approx(7.111271, abs=1e-6)
    assert figures["hold"] == pytest.approx(0.190646, abs=1e-6)


def test_negative_slack_stays_negative():
    figures = corner_slacks(CASES / "flow_negative.rpt", "slow")
    assert figures["setup"] == pytest.approx(-1.25, abs=1e-6)
    assert figures["hold"] == pytest.approx(-0.035, abs=1e-6)


@pytest.mark.parametrize("case", ["flow_worst_first.rpt", "flow_worst_last.rpt"])
def test_worst_endpoint_in_either_order(case):
    figures = corner_slacks(CASES / case, "fast")
    assert figures["setup"] == pytest.approx(3.0)
    assert figures["hold"] == pytest.approx(0.1)


def test_report_of_other_corner_fails():
    with pytest.raises(ReportError, match="corner"):
        corner_slacks(CASES / "flow_slow.rpt", "fast")


def test_unconstrained_endpoint_fails():
    with pytest.raises(ReportError, match="constraint"):
        corner_slacks(CASES / "flow_unconstrained.rpt", "fast")


def test_garbled_report_fails():
    with pytest.raises(ReportError, match="unparsed"):
        corner_slacks(CASES / "flow_garbled.rpt", "fast")


def test_worst_that_disagrees_with_timer_fails():
    with pytest.raises(ReportError, match="timer"):
        corner_slacks(CASES / "flow_disagree.rpt", "fast")


@pytest.mark.parametrize("case", ["empty.txt", "flow_slow_absent.rpt"])
def test_empty_or_missing_report_fails(case):
    with pytest.raises(ReportError):
        corner_slacks(CASES / case, "slow")


# ==============================================================================
# Command line
# ==============================================================================
def test_figures_printed(capsys):
    status = flow_figures.main(["--route", str(CASES / "flow_route_clean.json"),
                                "--slow", str(CASES / "flow_slow.rpt"),
                                "--fast", str(CASES / "flow_worst_last.rpt")])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 0",
                     "setup_slack_slow_ns = 7.1113",
                     "hold_slack_slow_ns = 0.1906",
                     "setup_slack_fast_ns = 3.0000",
                     "hold_slack_fast_ns = 0.1000"]


def test_one_bad_report_fails_the_run(capsys):
    status = flow_figures.main(["--route", str(CASES / "flow_route_clean.json"),
                                "--slow", str(CASES / "flow_slow.rpt"),
                                "--fast", str(CASES / "flow_garbled.rpt")])
    assert status == 1
    assert capsys.readouterr().out == ""
