import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("route_violations", ROOT / "flow" / "route_violations.py")
route_violations = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route_violations)

# The router's report after its first iteration on the sequencer, six spacing violations
REPORT = ROOT / "tests" / "cases" / "route_drc_iter1.rpt"


def metrics(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 41, route_violations.METRIC: value}))
    return path


def test_counts_the_listed_violations(tmp_path):
    assert route_violations.route_violations(metrics(tmp_path, 6), REPORT) == 6


def test_clean_route_has_an_empty_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert route_violations.route_violations(metrics(tmp_path, 0), report) == 0


@pytest.mark.parametrize("value", [0, 5, 7])
def test_count_and_report_disagree(tmp_path, value):
    with pytest.raises(ValueError):
        route_violations.route_violations(metrics(tmp_path, value), REPORT)


@pytest.mark.parametrize("value", [None, "6", -1, 6.0, True])
def test_count_not_a_count(tmp_path, value):
    with pytest.raises(ValueError):
        route_violations.route_violations(metrics(tmp_path, value), REPORT)


def test_missing_report(tmp_path):
    with pytest.raises(OSError):
        route_violations.route_violations(metrics(tmp_path, 0), tmp_path / "5_route_drc.rpt")


def test_garbled_metrics(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 6')
    with pytest.raises(ValueError):
        route_violations.route_violations(path, REPORT)


def test_main_prints_the_figure_or_fails(tmp_path, capsys):
    assert route_violations.main([str(metrics(tmp_path, 6)), str(REPORT)]) == 0
    assert capsys.readouterr().out == "route_violations = 6\n"
    assert route_violations.main([str(metrics(tmp_path, 2)), str(REPORT)]) == 1
    assert capsys.readouterr().out == ""
