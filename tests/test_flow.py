import shutil
from pathlib import Path

import pytest

from closematch import flow, netlist

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_setup_report():
    assert flow.path_slack(case("flow_setup_slow.rpt")) == pytest.approx(14.47)


def test_violated_hold_is_negative():
    assert flow.path_slack(case("flow_hold_violated.rpt")) == pytest.approx(-0.0085)


@pytest.mark.parametrize("name", ["flow_setup_garbled.rpt", "flow_no_paths.rpt"])
def test_unusable_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.path_slack(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.path_slack("")


def test_slack_sign_must_match_its_verdict():
    text = case("flow_setup_slow.rpt").replace("14.4700   slack (MET)", "-14.4700   slack (MET)")
    with pytest.raises(flow.FlowError):
        flow.path_slack(text)


def test_violation_rounded_to_zero_stays_negative():
    text = case("flow_hold_violated.rpt").replace("-0.0085   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    assert flow.path_slack(text) == pytest.approx(-0.0001)


def test_drc_report():
    assert flow.drc_count(case("flow_route_drc.rpt")) == 2
    assert flow.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_count("Total violations 2\n")


def test_route_log():
    log = "[INFO DRT-0199]   Number of violations = 18.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log) == 0
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_antenna_count():
    assert flow.antenna_count("antenna_nets 3\n") == 3
    for text in ("", "antenna_nets\n", "antenna_nets 3\nantenna_nets 0\n"):
        with pytest.raises(flow.FlowError):
            flow.antenna_count(text)


def test_netlist_cells():
    cells = flow.netlist_cells(case("flow_netlist.v"))
    assert cells == {"sg13g2_inv_1": 1, "sg13g2_mux2_1": 1, "sg13g2_dfrbpq_1": 2}


def test_netlist_cells_one_line_form():
    text = "module lna_ctrl (clk,\n sdo);\n sg13g2_inv_1 _20_ (.Y(net10),\n    .A(_00_));\n" \
        " sg13g2_buf_1 input1 (.A(clk),\n    .X(net1));\nendmodule\n"
    assert flow.netlist_cells(text) == {"sg13g2_inv_1": 1, "sg13g2_buf_1": 1}


def test_netlist_against_the_cell_library(tmp_path):
    known = set(netlist.cell_ports(CASES / "flow_cells.spice"))
    assert known == {"sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_dfrbpq_1"}
    assert sum(flow.check_netlist(CASES / "flow_netlist.v", known).values()) == 4
    with pytest.raises(flow.FlowError):
        flow.check_netlist(CASES / "flow_netlist.v", known - {"sg13g2_mux2_1"})
    with pytest.raises(flow.FlowError):
        flow.check_netlist(tmp_path / "missing.v", known)


def work_tree(root):
    folders = flow._directories(root)
    for folder in folders.values():
        folder.mkdir(parents=True)
    reports = root / "timing"
    reports.mkdir()
    for corner in flow.CORNERS:
        shutil.copy(CASES / "flow_setup_slow.rpt", reports / f"setup_{corner}.rpt")
        shutil.copy(CASES / "flow_hold_violated.rpt", reports / f"hold_{corner}.rpt")
    (reports / "antenna_count.rpt").write_text("antenna_nets 1\n")
    shutil.copy(CASES / "flow_route_drc.rpt", folders["reports"] / "5_route_drc.rpt")
    (folders["logs"] / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 2.\n")
    return reports


def test_figures(tmp_path):
    reports = work_tree(tmp_path)
    values = flow.figures(tmp_path, reports)
    assert values["setup_slack_ns"] == pytest.approx(14.47)
    assert values["hold_slack_ns"] == pytest.approx(-0.0085)
    assert values["violations"] == 3


def test_missing_report_fails(tmp_path):
    reports = work_tree(tmp_path)
    (reports / "hold_fast.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path, reports)


def test_router_and_report_must_agree(tmp_path):
    reports = work_tree(tmp_path)
    (flow._directories(tmp_path)["logs"] / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path, reports)
