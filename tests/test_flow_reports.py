import importlib.util

import pytest

import spice

CASES = spice.ROOT / "tests" / "cases"

location = importlib.util.spec_from_file_location("flow_run", spice.ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(location)
location.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


def summary(report=None, log=None, drc=None):
    return flow_run.summarise(report if report is not None else case("flow_report.txt"),
                              log if log is not None else case("flow_route.log"),
                              drc if drc is not None else case("flow_route_drc.rpt"))


def test_known_answer():
    found = summary()
    assert found["setup_slack_ns"] == pytest.approx(2998.9429, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(0.1142, abs=1e-4)
    assert found["drc"] == 3
    assert found["violations"] == 3 + 1 + 2
    assert found["cells"] == 168
    assert found["cell_area_um2"] == pytest.approx(2966.5)
    assert found["leakage_typ_nw"] == pytest.approx(73.381)
    assert found["leakage_slow_nw"] == pytest.approx(182.25)


def test_worst_corner_in_both_orders():
    swapped = "".join(line.replace("slow", "corner").replace("fast", "slow").replace("corner", "fast")
                      if line.startswith("slack") else line
                      for line in case("flow_report.txt").splitlines(keepends=True))
    found = summary(report=swapped)
    assert found["setup_slack_ns"] == pytest.approx(2998.9429, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(0.1142, abs=1e-4)
    assert found["slack"]["hold", "slow"] == pytest.approx(0.1142, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    report = case("flow_report.txt").replace("slack hold slow 0.2703", "slack hold slow -0.2703")
    assert summary(report=report)["hold_slack_ns"] == pytest.approx(-0.2703, abs=1e-4)


def test_last_router_iteration_counts():
    assert flow_run.read_route_log(case("flow_route.log")) == 3


def test_clean_route_has_an_empty_drc_report():
    log = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert summary(log=log, drc="")["drc"] == 0


@pytest.mark.parametrize("old, new", [
    ("slack hold fast 0.1142\n", ""),
    ("slack setup slow 2998.9429\n", "slack setup slow n/a\n"),
    ("slack setup slow 2998.9429\n", "slack setup slow 1e+30\n"),
    ("unrouted_nets 2\n", ""),
    ("antenna_nets 1\n", "antenna_nets one\n"),
    ("cells 168\n", "cells 168\nextra line\n"),
    ("slack hold fast 0.1142\n", "slack hold fast 0.1142\nslack hold fast 0.5\n"),
    ("leakage_nw typ 73.381\n", ""),
    ("leakage_nw slow 182.250\n", "leakage_nw slow lots\n"),
    ("leakage_nw slow 182.250\n", "leakage_nw slow -182.250\n"),
    ("leakage_nw slow 182.250\n", "leakage_nw fast 0.012\n"),
    ("leakage_nw typ 73.381\n", "leakage_nw typ 73.381\nleakage_nw typ 80\n"),
])
def test_garbled_flow_report_fails(old, new):
    with pytest.raises(flow_run.ReportError):
        summary(report=case("flow_report.txt").replace(old, new))


def test_missing_or_garbled_route_reports_fail():
    with pytest.raises(flow_run.ReportError):
        summary(log="")
    with pytest.raises(flow_run.ReportError):
        summary(drc="the router stopped\n")
    with pytest.raises(flow_run.ReportError):
        summary(drc=case("flow_route_drc.rpt").split("violation type: Metal Spacing")[0])
