from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases"
ROUTE = CASES / "route_metrics.json"
FINAL = CASES / "final_corners.rpt"


def swapped_corners(tmp_path):
    text = FINAL.read_text().replace("slow", "@").replace("fast", "slow").replace("@", "fast")
    path = tmp_path / "swapped.rpt"
    path.write_text(text)
    return path


# KNOWN REPORTS

def test_known_reports_give_known_figures():
    figures = run.figures(ROUTE, FINAL)
    assert figures == {"violations": 4, "setup_slack_ns": 7.3711, "hold_slack_ns": 0.2675}


def test_worst_slack_does_not_depend_on_corner_order(tmp_path):
    assert run.figures(ROUTE, swapped_corners(tmp_path)) == run.figures(ROUTE, FINAL)


def test_negative_slack_is_kept(tmp_path):
    path = tmp_path / "violated.rpt"
    path.write_text(FINAL.read_text().replace("0.5012   slack (MET)", "-0.0312   slack (VIOLATED)"))
    assert run.figures(ROUTE, path)["hold_slack_ns"] == -0.0312


# BROKEN REPORTS

@pytest.mark.parametrize("route, final", [
    (CASES / "route_metrics_truncated.json", FINAL),
    (ROUTE, CASES / "final_corners_truncated.rpt"),
    (CASES / "absent.json", FINAL),
    (ROUTE, CASES / "absent.rpt"),
])
def test_broken_report_fails(route, final):
    with pytest.raises(run.ReportError):
        run.figures(route, final)


@pytest.mark.parametrize("old, new", [
    ("unrouted nets = 1", "unrouted nets ="),
    ("=== hold fast", "=== hold typical"),
    ('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": null'),
])
def test_missing_number_fails(tmp_path, old, new):
    route = tmp_path / "route.json"
    final = tmp_path / "final.rpt"
    route.write_text(ROUTE.read_text().replace(old, new))
    final.write_text(FINAL.read_text().replace(old, new))
    with pytest.raises(run.ReportError):
        run.figures(route, final)
