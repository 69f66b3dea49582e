"""Report readers of the flow bench, on excerpts of the flow's own reports."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402
from flow_bench import ReportError  # noqa: E402


# Worst slack by corner and check

def test_slack_both_corners():
    slacks = flow_bench.read_corner_slack(CASES / "flow_corner_slack.rpt")
    assert slacks == {
        ("slow", "setup"): pytest.approx(4.0172),
        ("slow", "hold"): pytest.approx(0.3543),
        ("fast", "setup"): pytest.approx(4.6081),
        ("fast", "hold"): pytest.approx(0.1451),
    }


def test_negative_slack_read_as_negative():
    # the same flow with a 0.8 ns period
    slacks = flow_bench.read_corner_slack(CASES / "flow_corner_slack_negative.rpt")
    assert slacks[("slow", "setup")] == pytest.approx(-0.3475)
    assert slacks[("fast", "setup")] == pytest.approx(0.0906)


@pytest.mark.parametrize("case", [
    "flow_corner_slack_no_fast.rpt",
    "flow_corner_slack_garbled.rpt",
    "flow_corner_slack_untimed.rpt",
    "flow_missing.rpt",
])
def test_slack_report_fails(case):
    with pytest.raises(ReportError):
        flow_bench.read_corner_slack(CASES / case)


def test_slack_without_timed_path_fails(tmp_path):
    report = tmp_path / "corner_slack.rpt"
    text = (CASES / "flow_corner_slack.rpt").read_text()
    report.write_text(text.replace("slack fast hold 0.1451",
                                   "slack fast hold 1000000015047466219876688855040.0000"))
    with pytest.raises(ReportError):
        flow_bench.read_corner_slack(report)


# Routing DRC and antennas

def test_route_drc_clean():
    # the log counts 2 after the first iteration and 0 at the end
    assert flow_bench.count_route_drc(CASES / "flow_route_drc_clean.rpt",
                                      CASES / "flow_route_clean.log") == 0


def test_route_drc_two():
    # the router stopped after its first iteration
    assert flow_bench.count_route_drc(CASES / "flow_route_drc_two.rpt",
                                      CASES / "flow_route_two.log") == 2


@pytest.mark.parametrize("report, log", [
    ("flow_route_drc_two.rpt", "flow_route_clean.log"),
    ("flow_route_drc_garbled.rpt", "flow_route_two.log"),
    ("flow_missing.rpt", "flow_route_clean.log"),
    ("flow_route_drc_clean.rpt", "flow_corner_slack.rpt"),
])
def test_route_drc_fails(report, log):
    with pytest.raises(ReportError):
        flow_bench.count_route_drc(CASES / report, CASES / log)


def test_antenna_clean():
    assert flow_bench.count_antenna(CASES / "flow_antennas_clean.log",
                                    CASES / "flow_route_clean.log") == (0, 0)


@pytest.mark.parametrize("report, log", [
    ("flow_missing.log", "flow_route_clean.log"),
    ("flow_antennas_clean.log", "flow_corner_slack.rpt"),
])
def test_antenna_fails(report, log):
    with pytest.raises(ReportError):
        flow_bench.count_antenna(CASES / report, CASES / log)


# The flow itself

def test_failed_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_bench.py"), str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "slack_slow_ns" not in result.stdout
