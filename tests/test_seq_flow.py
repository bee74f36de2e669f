"""Tests of the sequencer flow bench's report reading"""

import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as source:
        return source.read()


def swap_corners(report):
    """The finish report with the worst setup path at fast and the worst hold path at slow."""
    return report.replace("Corner: fast", "Corner: @").replace("Corner: slow", "Corner: fast").replace(
        "Corner: @", "Corner: slow")


def flow_folder(tmp_path, setup=0.900792, hold=0.0781052, drc_errors=2, report=None):
    """A finished flow's folder built from the cases, with the given metrics."""
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    results = tmp_path / "results" / flow.DESIGN
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc_errors, "detailedroute__antenna__violating__nets": 1}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
        "finish__design__instance__count__stdcell": 57}))
    shutil.copy(os.path.join(CASES, "5_route_drc.rpt"), reports)
    shutil.copy(os.path.join(CASES, "6_drc.lyrdb"), reports)
    (reports / "6_finish.rpt").write_text(report if report is not None else case("6_finish.rpt"))
    shutil.copy(os.path.join(CASES, "6_final.sdc"), results)
    return str(tmp_path)


def test_route_report_counts_violations():
    assert flow.route_drc_count(case("5_route_drc.rpt")) == 2
    assert flow.route_drc_count("") == 0


def test_layout_rules_split_density_items():
    assert flow.layout_rule_items(case("6_drc.lyrdb")) == (4, 1)


def test_garbled_layout_rules_fail():
    with pytest.raises(flow.FlowError):
        flow.layout_rule_items(case("6_drc.lyrdb")[:400])


def test_worst_paths_and_their_corners():
    report = case("6_finish.rpt")
    assert flow.worst_path(report, "max") == ("slow", 0.90)
    assert flow.worst_path(report, "min") == ("fast", 0.08)
    swapped = swap_corners(report)
    assert flow.worst_path(swapped, "max") == ("fast", 0.90)
    assert flow.worst_path(swapped, "min") == ("slow", 0.08)


def test_violated_path_keeps_its_sign():
    report = case("6_finish.rpt").replace("0.90   slack (MET)", "-0.31   slack (VIOLATED)")
    assert flow.worst_path(report, "max") == ("slow", -0.31)


@pytest.mark.parametrize("change", [
    ("Corner: slow", "Corner: typ"),
    ("Corner: slow", "Corner:"),
    ("0.90   slack (MET)", "slack (MET)"),
    ("report_checks -path_delay max", "report_checks max"),
])
def test_garbled_path_report_fails(change):
    with pytest.raises(flow.FlowError):
        flow.worst_path(case("6_finish.rpt").replace(*change), "max")


def test_derates_are_required():
    flow.check_derates(case("6_final.sdc"))
    with pytest.raises(flow.FlowError):
        flow.check_derates(case("6_final.sdc").replace("-early 0.9500", "-early 0.9000"))
    with pytest.raises(flow.FlowError):
        flow.check_derates(case("6_final.sdc").replace("set_timing_derate -late 1.0500\n", ""))


def test_figures_from_a_folder(tmp_path):
    values, corners = flow.figures(flow_folder(tmp_path))
    assert values["route_violations"] == 2 + 1 + 4
    assert values["density_items"] == 1
    assert values["setup_slack_ns"] == pytest.approx(0.900792)
    assert values["hold_slack_ns"] == pytest.approx(0.0781052)
    assert corners == {"setup": "slow", "hold": "fast"}


def test_figures_with_swapped_corners(tmp_path):
    values, corners = flow.figures(flow_folder(tmp_path, report=swap_corners(case("6_finish.rpt"))))
    assert corners == {"setup": "fast", "hold": "slow"}


def test_metrics_disagreeing_with_the_report_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(flow_folder(tmp_path, setup=0.45))


def test_hold_and_setup_not_swapped(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(flow_folder(tmp_path, setup=0.0781052, hold=0.900792))


def test_route_counts_disagreeing_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(flow_folder(tmp_path, drc_errors=0))


def test_missing_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    os.remove(os.path.join(folder, "reports", flow.DESIGN, "6_drc.lyrdb"))
    with pytest.raises(flow.FlowError):
        flow.figures(folder)


def test_metric_that_is_no_number_fails(tmp_path):
    folder = flow_folder(tmp_path)
    path = os.path.join(folder, "logs", flow.DESIGN, "6_report.json")
    with open(path, "w") as out:
        json.dump({"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.07,
                   "finish__design__instance__count__stdcell": 57}, out)
    with pytest.raises(flow.FlowError):
        flow.figures(folder)
