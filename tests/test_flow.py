import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, slow, fast, route):
    shutil.copy(CASES / slow, tmp_path / "sta_slow.rpt")
    shutil.copy(CASES / fast, tmp_path / "sta_fast.rpt")
    metrics = tmp_path / flow.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    shutil.copy(CASES / route, metrics)
    return tmp_path


def test_slack_known_answer():
    assert flow.parse_slack(case("flow_slow.rpt")) == (9.621, 0.332)
    assert flow.parse_slack(case("flow_violated.rpt")) == (-0.412, 0.020)


def test_violation_count_is_the_last_iteration():
    assert flow.parse_violations(case("flow_route.json")) == 3


@pytest.mark.parametrize("slow, fast", [("flow_slow.rpt", "flow_fast.rpt"),
                                        ("flow_fast.rpt", "flow_slow.rpt")])
def test_worst_of_two_corners_in_both_orders(tmp_path, slow, fast):
    slacks, violations = flow.read_figures(work_folder(tmp_path, slow, fast, "flow_route.json"))
    assert flow.worst(slacks) == (9.621, 0.113)
    assert violations == 3


@pytest.mark.parametrize("slow, fast", [("flow_violated.rpt", "flow_fast.rpt"),
                                        ("flow_fast.rpt", "flow_violated.rpt")])
def test_negative_slack_is_the_worst_in_both_orders(tmp_path, slow, fast):
    slacks, _ = flow.read_figures(work_folder(tmp_path, slow, fast, "flow_route.json"))
    assert flow.worst(slacks) == (-0.412, 0.020)


@pytest.mark.parametrize("name", ["flow_garbled.rpt", "flow_cut.rpt"])
def test_garbled_or_cut_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.parse_slack(case(name))


@pytest.mark.parametrize("text", ["worst slack max INF\nworst slack min 0.1\n",
                                  "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n", ""])
def test_infinite_repeated_or_empty_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.parse_slack(text)


@pytest.mark.parametrize("text", [case("flow_route_unfinished.json"),
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  "Number of violations = 0"])
def test_missing_or_garbled_violation_count_fails(text):
    with pytest.raises(flow.ReportError):
        flow.parse_violations(text)


def test_missing_corner_report_fails(tmp_path):
    folder = work_folder(tmp_path, "flow_slow.rpt", "flow_fast.rpt", "flow_route.json")
    (folder / "sta_fast.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.read_figures(folder)


def test_failed_flow_exits_non_zero_without_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FLOW_HOME=str(tmp_path / "no_flow"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=environment,
                            capture_output=True, text=True)
    figures = [line for line in result.stdout.splitlines()
               if line.startswith(("setup_slack_ns", "hold_slack_ns", "violations"))]
    assert result.returncode != 0
    assert figures == []
