import json
from pathlib import Path

import pytest

from pauflo.flowreport import PLACE, corner_slack, read_figures, route_violations, slack_value
from pauflo.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()
VIOLATED = (CASES / "flow_corners_violated.rpt").read_text()
ROUTE = json.loads((CASES / "flow_route.json").read_text())


def flow_folder(root, report=CORNERS, metrics=None):
    """A run folder laid out as ORFS leaves it, holding the two files that the figures come from."""
    (root / "reports" / PLACE).mkdir(parents=True)
    (root / "logs" / PLACE).mkdir(parents=True)
    (root / "reports" / PLACE / "6_finish_corners.rpt").write_text(report)
    (root / "logs" / PLACE / "5_2_route.json").write_text(json.dumps(ROUTE if metrics is None else metrics))
    return root


# Known answers

def test_figures_of_a_routed_run(tmp_path):
    assert read_figures(flow_folder(tmp_path)) == {"violations": 0, "setup_slack_ns": 0.0637, "hold_slack_ns": 0.1848}


def test_each_section_is_read_on_its_own():
    assert corner_slack(CORNERS, "min", "slow") == 0.2906
    assert corner_slack(CORNERS, "max", "fast") == 0.5994


# Failures that must count

def test_negative_slack_keeps_its_sign():
    assert corner_slack(VIOLATED, "max", "slow") == -0.04


def test_violated_slack_that_rounds_to_zero_stays_negative():
    assert slack_value("-0.0000", "VIOLATED") == -0.0001
    assert slack_value("0.00", "VIOLATED") == -0.01


def test_drc_errors_and_antenna_nets_add_up():
    metrics = dict(ROUTE, **{"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2})
    assert route_violations(metrics) == 5


# Missing or garbled input

def test_missing_section_fails():
    with pytest.raises(MeasurementError, match="no section"):
        corner_slack(VIOLATED, "min", "fast")


def test_missing_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "reports" / PLACE / "6_finish_corners.rpt").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        read_figures(folder)


@pytest.mark.parametrize("garbled", ["0.1848x", "nan", "0.18.48", "***"])
def test_garbled_slack_fails(garbled):
    text = CORNERS.replace("0.1848   slack (MET)", f"{garbled}   slack (MET)")
    with pytest.raises(MeasurementError):
        corner_slack(text, "min", "fast")


def test_sign_that_contradicts_the_status_fails():
    with pytest.raises(MeasurementError):
        corner_slack(VIOLATED.replace("-0.04   slack (VIOLATED)", "-0.04   slack (MET)"), "max", "slow")


def test_section_without_paths_fails():
    title = "finish report_checks -path_delay min -corner fast"
    text = CORNERS[:CORNERS.index(title) + len(title)] + "\n" + "-" * 74 + "\nNo paths found.\n"
    with pytest.raises(MeasurementError, match="no path"):
        corner_slack(text, "min", "fast")


def test_path_of_the_wrong_corner_fails():
    head, tail = CORNERS.split("finish report_checks -path_delay min -corner fast")
    with pytest.raises(MeasurementError, match="corners"):
        corner_slack(head + "finish report_checks -path_delay min -corner fast" + tail.replace("Corner: fast", "Corner: slow", 1),
                     "min", "fast")


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, True])
def test_route_count_that_is_missing_or_not_a_count_fails(value):
    metrics = dict(ROUTE)
    if value is None:
        del metrics["detailedroute__antenna__violating__nets"]
    else:
        metrics["detailedroute__antenna__violating__nets"] = value
    with pytest.raises(MeasurementError):
        route_violations(metrics)


def test_route_metrics_that_are_not_json_fail(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "logs" / PLACE / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(MeasurementError, match="not JSON"):
        read_figures(folder)
