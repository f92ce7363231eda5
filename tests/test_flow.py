"""Report reading of the logic flow bench"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
SIDE = CASES / "side"
SLACK = SIDE / "6_corner_slack.rpt"


def copy_side(tmp_path):
    folder = tmp_path / "side"
    shutil.copytree(SIDE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_corner_report_gives_each_clock_in_ns():
    slack = flow.read_corner_slack(SLACK)
    assert slack[("slow", "hclk", "setup")] == pytest.approx(0.41225)
    assert slack[("slow", "ck2", "setup")] == pytest.approx(0.01875)
    assert slack[("fast", "hclk", "hold")] == pytest.approx(0.0125)
    assert slack[("fast", "ck2", "hold")] == pytest.approx(0.03325)
    assert len(slack) == 8


def test_worst_is_the_least_in_either_order():
    # The smaller slow hold comes second in the file and the smaller fast hold first
    for path in (SLACK, CASES / "reordered.rpt"):
        slack = flow.read_corner_slack(path)
        assert flow.worst(slack, "slow", "setup") == pytest.approx(0.01875)
        assert flow.worst(slack, "fast", "setup") == pytest.approx(0.240)
        assert flow.worst(slack, "slow", "hold") == pytest.approx(0.061)
        assert flow.worst(slack, "fast", "hold") == pytest.approx(0.0125)


def test_side_figures_keep_setup_and_hold_apart():
    figures = flow.side_figures("host_phy", SIDE, SIDE)
    assert figures["host_phy_slow_setup_ns"] == pytest.approx(0.01875)
    assert figures["host_phy_slow_hold_ns"] == pytest.approx(0.061)
    assert figures["host_phy_fast_setup_ns"] == pytest.approx(0.240)
    assert figures["host_phy_fast_hold_ns"] == pytest.approx(0.0125)
    assert figures["host_phy_fast_hclk_hold_ns"] == pytest.approx(0.0125)
    assert figures["host_phy_slow_ck2_setup_ns"] == pytest.approx(0.01875)
    assert figures["host_phy_cells"] == 1814
    assert figures["host_phy_area_um2"] == pytest.approx(256.652)
    assert figures["host_phy_utilisation_pct"] == pytest.approx(48.1614)
    assert figures["host_phy_violations"] == 0


def test_summary_takes_the_worst_side_and_corner():
    first = {"mem_phy_slow_setup_ns": 0.052, "mem_phy_fast_setup_ns": 0.270,
             "mem_phy_slow_hold_ns": 0.048, "mem_phy_fast_hold_ns": 0.024, "mem_phy_violations": 0}
    second = {"host_phy_slow_setup_ns": 0.310, "host_phy_fast_setup_ns": 0.125,
              "host_phy_slow_hold_ns": 0.011, "host_phy_fast_hold_ns": 0.090, "host_phy_violations": 3}
    for sides in ({"mem_phy": first, "host_phy": second}, {"host_phy": second, "mem_phy": first}):
        figures = flow.summary(sides)
        assert figures["setup_slack_ns"] == pytest.approx(0.052)
        assert figures["hold_slack_ns"] == pytest.approx(0.011)
        assert figures["violations"] == 3


def test_summary_fails_on_a_missing_corner():
    sides = {"mem_phy": {"mem_phy_slow_setup_ns": 0.05, "mem_phy_slow_hold_ns": 0.04, "mem_phy_violations": 0}}
    with pytest.raises(FlowError):
        flow.summary(sides)


def test_report_in_ns_reads_the_same():
    assert flow.read_corner_slack(CASES / "unit_ns.rpt") == pytest.approx(flow.read_corner_slack(SLACK))


def test_ps_taken_for_ns_fails(tmp_path):
    side = copy_side(tmp_path)
    edit(side / "6_corner_slack.rpt", "time_unit 1ps", "time_unit 1ns")
    with pytest.raises(FlowError, match="unit"):
        flow.read_corner_slack(side / "6_corner_slack.rpt")


def test_ns_taken_for_ps_fails(tmp_path):
    side = copy_side(tmp_path)
    text = (CASES / "unit_ns.rpt").read_text().replace("time_unit 1ns", "time_unit 1ps")
    (side / "6_corner_slack.rpt").write_text(text)
    with pytest.raises(FlowError, match="metrics"):
        flow.side_figures("host_phy", side, side)


def test_clock_without_paths_is_left_out():
    slack = flow.read_corner_slack(CASES / "no_path.rpt")
    assert ("slow", "ck2", "hold") not in slack
    assert flow.worst(slack, "fast", "hold") == pytest.approx(0.034732)


def test_corner_without_any_path_fails(tmp_path):
    path = tmp_path / "slack.rpt"
    text = (CASES / "no_path.rpt").read_text().replace("fast clk hold 34.732", "fast clk hold none")
    path.write_text(text)
    with pytest.raises(FlowError):
        flow.read_corner_slack(path)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_corner_slack(tmp_path / "6_corner_slack.rpt")
    for name in ("6_report.json", "5_2_route.json", "5_route_drc.rpt"):
        side = copy_side(tmp_path / name)
        (side / name).unlink()
        with pytest.raises(FlowError, match="missing"):
            flow.side_figures("host_phy", side, side)


@pytest.mark.parametrize("old, new", [
    ("slow ck2 setup 18.750", "slow ck2 setup 18.750 ps"),
    ("slow ck2 setup 18.750", "slow ck2 setup"),
    ("slow ck2 setup 18.750", "slow ck2 setup eighteen"),
    ("slow ck2 setup 18.750", "slow ck2 setup nan"),
    ("slow ck2 setup 18.750", "typical ck2 setup 18.750"),
    ("slow ck2 setup 18.750", "slow ck2 setup 18.750\nslow ck2 setup 18.750"),
    ("fast ck2 hold 33.250\n", ""),
    ("time_unit 1ps\n", ""),
    ("time_unit 1ps", "time_unit 1fs"),
])
def test_garbled_corner_report_fails(tmp_path, old, new):
    path = tmp_path / "slack.rpt"
    shutil.copy(SLACK, path)
    edit(path, old, new)
    with pytest.raises(FlowError):
        flow.read_corner_slack(path)


@pytest.mark.parametrize("name, old, new", [
    ("6_report.json", '"finish__timing__hold__ws": 12.5,', ""),
    ("6_report.json", '"finish__design__instance__count__stdcell": 1814,', '"finish__design__instance__count__stdcell": 1814'),
    ("6_report.json", '"finish__timing__setup__ws": 18.75', '"finish__timing__setup__ws": 11.75'),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "none"'),
])
def test_garbled_metrics_fail(tmp_path, name, old, new):
    side = copy_side(tmp_path)
    edit(side / name, old, new)
    with pytest.raises(FlowError):
        flow.side_figures("host_phy", side, side)


def test_violations_must_agree_with_their_report(tmp_path):
    side = copy_side(tmp_path)
    shutil.copy(CASES / "drc_two.rpt", side / "5_route_drc.rpt")
    with pytest.raises(FlowError, match="violations"):
        flow.side_figures("host_phy", side, side)
    edit(side / "5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2')
    assert flow.side_figures("host_phy", side, side)["host_phy_violations"] == 2


def test_derate_must_survive_to_the_final_constraints(tmp_path):
    flow.check_derate(CASES / "final.sdc")
    for old, new in (("set_timing_derate -late 1.0500\n", ""), ("-early 0.9500", "-early 1.0000")):
        path = tmp_path / "final.sdc"
        shutil.copy(CASES / "final.sdc", path)
        edit(path, old, new)
        with pytest.raises(FlowError, match="derate"):
            flow.check_derate(path)
