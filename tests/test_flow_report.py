import shutil
from pathlib import Path

import pytest

from wptdrive import flowreport

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_answer():
    assert flowreport.corner_slacks(case("flow_slack_known.rpt")) == {"slow": 0.1813, "fast": 0.2585}
    assert flowreport.route_violations(case("flow_route_clean.json")) == 0


# The second antenna count of the route step is its final check.
def test_violations_add_drc_and_final_antenna_count():
    assert flowreport.route_violations(case("flow_route_dirty.json")) == 5


def test_worst_of_setup_and_hold():
    assert flowreport.corner_slacks(case("flow_slack_setup_worse.rpt")) == {"slow": -0.42, "fast": 0.03}
    assert flowreport.corner_slacks(case("flow_slack_hold_worse.rpt")) == {"slow": 0.02, "fast": -0.07}


@pytest.mark.parametrize("name, message", [
    ("flow_slack_no_fast.rpt", "no max path slack at the fast corner"),
    ("flow_slack_cut.rpt", "no min path slack at the slow corner"),
    ("flow_slack_garbled.rpt", "garbled"),
])
def test_bad_slack_report(name, message):
    with pytest.raises(flowreport.ReportError, match=message):
        flowreport.corner_slacks(case(name))


def test_empty_slack_report():
    with pytest.raises(flowreport.ReportError, match="no max path slack"):
        flowreport.corner_slacks("")


@pytest.mark.parametrize("name, message", [
    ("flow_route_no_antenna.json", "no detailedroute__antenna__violating__nets"),
    ("flow_route_garbled.json", "garbled detailedroute__route__drc_errors"),
    ("flow_route_cut.json", "not JSON"),
])
def test_bad_route_metrics(name, message):
    with pytest.raises(flowreport.ReportError, match=message):
        flowreport.route_violations(case(name))


def finished_flow(folder):
    for name, source in ((flowreport.ROUTE_METRICS, "flow_route_clean.json"),
                         (flowreport.CORNER_SLACK, "flow_slack_known.rpt"),
                         (flowreport.FINAL_DATABASE, None)):
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if source:
            shutil.copy(CASES / source, path)
        else:
            path.write_bytes(b"")


def test_figures_of_a_finished_flow(tmp_path):
    finished_flow(tmp_path)
    assert flowreport.read_figures(tmp_path) == {
        "violations": 0, "slow_slack_ns": 0.1813, "fast_slack_ns": 0.2585}


@pytest.mark.parametrize("name", [flowreport.ROUTE_METRICS, flowreport.CORNER_SLACK,
                                  flowreport.FINAL_DATABASE])
def test_missing_report(tmp_path, name):
    finished_flow(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(flowreport.ReportError, match="missing"):
        flowreport.read_figures(tmp_path)
