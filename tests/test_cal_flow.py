"""Report parsing of the flow bench, on excerpts of the stock flow's reports."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cal_flow  # noqa: E402
from cal_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def excerpt(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# route violations

def test_route_violations_after_last_iteration():
    assert cal_flow.route_violations(CASES / "cal_flow_route.json") == 3


def test_route_without_total_fails():
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        cal_flow.route_violations(CASES / "cal_flow_route_no_total.json")


def test_route_garbled_fails():
    with pytest.raises(FlowError, match="not JSON"):
        cal_flow.route_violations(CASES / "cal_flow_route_garbled.json")


def test_route_count_as_text_fails(tmp_path):
    path = excerpt(tmp_path, "cal_flow_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"')
    with pytest.raises(FlowError, match="not a number"):
        cal_flow.route_violations(path)


def test_route_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        cal_flow.route_violations(tmp_path / "5_2_route.json")


# corner slacks

def test_corner_slacks_known_answers():
    found = cal_flow.corner_slacks(CASES / "cal_flow_corners.rpt")
    assert found["slow"]["setup"] == [(2.7093, "code_fail[0]$_DFFE_PN1P_/RESET_B (sg13g2_dfrbpq_1)"),
                                      (-0.0943, "fail1[0]$_DFFE_PN1P_/D (sg13g2_dfrbpq_1)")]
    assert found["slow"]["hold"] == [(0.2963, "state[1]$_DFF_PN0_/D (sg13g2_dfrbpq_1)")]
    assert [slack for slack, _ in found["fast"]["setup"]] == [3.5042, 0.8490]
    assert found["fast"]["hold"] == [(0.1060, "trim[2] (output)")]


@pytest.mark.parametrize("name", ["cal_flow_corners.rpt", "cal_flow_corners_swapped.rpt"])
def test_worst_of_both_corners_in_either_order(name):
    found = cal_flow.corner_slacks(CASES / name)
    assert cal_flow.worst(found, "setup", name) == (-0.0943, "slow", "fail1[0]$_DFFE_PN1P_/D (sg13g2_dfrbpq_1)")
    assert cal_flow.worst(found, "hold", name) == (0.1060, "fast", "trim[2] (output)")


def test_garbled_slack_fails(tmp_path):
    path = excerpt(tmp_path, "cal_flow_corners.rpt", "0.3604    0.1060 (MET)", "0.3604    0.1O60 (MET)")
    with pytest.raises(FlowError, match="unexpected line"):
        cal_flow.corner_slacks(path)


def test_slack_against_its_flag_fails(tmp_path):
    path = excerpt(tmp_path, "cal_flow_corners.rpt", "-0.0943 (VIOLATED)", "-0.0943 (MET)")
    with pytest.raises(FlowError, match="marked MET"):
        cal_flow.corner_slacks(path)


def test_hold_slack_with_swapped_columns_fails(tmp_path):
    path = excerpt(tmp_path, "cal_flow_corners.rpt", "0.3496    0.6458    0.2963", "0.6458    0.3496    0.2963")
    with pytest.raises(FlowError, match="does not follow"):
        cal_flow.corner_slacks(path)


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "slow_only.rpt"
    path.write_text((CASES / "cal_flow_corners.rpt").read_text().split("corner fast")[0])
    found = cal_flow.corner_slacks(path)
    with pytest.raises(FlowError, match="corners slow, expected slow, fast"):
        cal_flow.worst(found, "setup", path)


def test_corner_without_hold_path_fails(tmp_path):
    path = excerpt(tmp_path, "cal_flow_corners.rpt", "trim[2] (output)                        0.2544    0.3604    0.1060 (MET)\n", "")
    found = cal_flow.corner_slacks(path)
    with pytest.raises(FlowError, match="no hold path at corner fast"):
        cal_flow.worst(found, "hold", path)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        cal_flow.corner_slacks(tmp_path / "6_corner_slack.rpt")


# derates

def test_derates_of_written_sdc():
    assert cal_flow.derates(CASES / "cal_flow_final.sdc") == {
        ("early", "cell"): 0.95, ("early", "net"): 0.95, ("late", "cell"): 1.05, ("late", "net"): 1.05}
    cal_flow.check_derates(CASES / "cal_flow_final.sdc")


def test_late_derate_on_cells_only_fails(tmp_path):
    path = excerpt(tmp_path, "cal_flow_final.sdc", "set_timing_derate -late 1.0500", "set_timing_derate -late -cell_delay 1.0500")
    with pytest.raises(FlowError, match="on net delays"):
        cal_flow.check_derates(path)


def test_small_derate_fails(tmp_path):
    path = excerpt(tmp_path, "cal_flow_final.sdc", "-early 0.9500", "-early 0.9800")
    with pytest.raises(FlowError, match="at least 5%"):
        cal_flow.check_derates(path)


# all figures from one finished run

def finished_run(tmp_path):
    base = ("ihp-sg13g2", "daecol_cal", "base")
    files = {("logs", "5_2_route.json"): "cal_flow_route.json",
             ("logs", "6_report.json"): "cal_flow_finish.json",
             ("reports", "6_corner_slack.rpt"): "cal_flow_corners.rpt",
             ("results", "6_final.sdc"): "cal_flow_final.sdc"}
    for (folder, name), case in files.items():
        path = tmp_path.joinpath(folder, *base, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    return tmp_path.joinpath("logs", *base)


def test_figures_of_a_finished_run(tmp_path):
    finished_run(tmp_path)
    lines = cal_flow.figures(tmp_path)
    assert [line for line in lines if not line.startswith("note:")] == [
        "route_violations = 3", "setup_slack_ns = -0.0943", "hold_slack_ns = 0.1060"]
    assert all("=" not in line for line in lines if line.startswith("note:"))


def test_figures_against_other_flow_metric_fail(tmp_path):
    logs = finished_run(tmp_path)
    report = logs / "6_report.json"
    report.write_text(report.read_text().replace("0.106038", "0.126038"))
    with pytest.raises(FlowError, match="finish__timing__hold__ws"):
        cal_flow.figures(tmp_path)


@pytest.mark.parametrize("folder, name", [("logs", "5_2_route.json"), ("logs", "6_report.json"),
                                          ("reports", "6_corner_slack.rpt"), ("results", "6_final.sdc")])
def test_figures_with_a_report_missing_fail(tmp_path, folder, name):
    finished_run(tmp_path)
    tmp_path.joinpath(folder, "ihp-sg13g2", "daecol_cal", "base", name).unlink()
    with pytest.raises(FlowError, match="cannot read"):
        cal_flow.figures(tmp_path)
