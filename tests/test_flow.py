"""Report reading of flow/run on small report texts typed into tests/cases/flow_*."""

import importlib.machinery
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

loader = importlib.machinery.SourceFileLoader("flow_run", str(ROOT / "flow" / "run"))
spec = importlib.util.spec_from_loader("flow_run", loader)
flow = importlib.util.module_from_spec(spec)
loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


def test_setup_worst_over_two_groups():
    # the worst is in the second group (50.0179), not the first group's first line (50.0209)
    assert flow.worst_slack(text("flow_setup_slow.rpt"), "setup") == pytest.approx(50.0179, abs=1e-9)


def test_hold_worst_in_both_orders_and_negative():
    # the same slacks with the violated endpoint first and last: -0.0312 both times, sign kept
    first = flow.worst_slack(text("flow_hold_worst_first.rpt"), "hold")
    last = flow.worst_slack(text("flow_hold_worst_last.rpt"), "hold")
    assert first == pytest.approx(-0.0312, abs=1e-9)
    assert last == pytest.approx(-0.0312, abs=1e-9)


def test_check_kind_must_match():
    with pytest.raises(flow.FlowError, match="setup group in a hold report"):
        flow.worst_slack(text("flow_setup_slow.rpt"), "hold")


def test_garbled_endpoint_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.worst_slack(text("flow_hold_garbled.rpt"), "hold")


def test_sign_against_met_fails():
    damaged = text("flow_hold_worst_first.rpt").replace("-0.0312 (VIOLATED)", "-0.0312 (MET)")
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.worst_slack(damaged, "hold")


def test_no_endpoint_fails():
    with pytest.raises(flow.FlowError, match="no endpoint"):
        flow.worst_slack("", "setup")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.worst_slack("No paths found.\n", "setup")


def test_violations_add_up():
    assert flow.violations(text("flow_routing.rpt")) == 7


def test_violations_garbled_and_short_fail():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.violations(text("flow_routing_garbled.rpt"))
    with pytest.raises(flow.FlowError, match="no unrouted_nets"):
        flow.violations("drc_markers = 0\nantenna_violations = 0\n")


def test_figures_from_a_folder_and_a_missing_report(tmp_path):
    shutil.copy(CASES / "flow_setup_slow.rpt", tmp_path / "setup_slow.rpt")
    shutil.copy(CASES / "flow_setup_slow.rpt", tmp_path / "setup_fast.rpt")
    shutil.copy(CASES / "flow_hold_worst_first.rpt", tmp_path / "hold_slow.rpt")
    shutil.copy(CASES / "flow_hold_worst_last.rpt", tmp_path / "hold_fast.rpt")
    shutil.copy(CASES / "flow_routing.rpt", tmp_path / "routing.rpt")
    got = flow.figures(tmp_path)
    assert list(got) == ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                         "hold_slack_fast_ns", "violations"]
    assert got["hold_slack_fast_ns"] == pytest.approx(-0.0312, abs=1e-9)
    assert got["violations"] == 7
    (tmp_path / "hold_fast.rpt").unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(tmp_path)


def test_figures_only_needs_a_routed_design(tmp_path, monkeypatch):
    # --figures reads a routed design's reports; with none in its folder it fails, never prints
    monkeypatch.setattr(flow, "ROUTED", tmp_path / "5_route.odb")
    monkeypatch.setattr(flow, "NETLIST", tmp_path / "seq_routed.v")
    monkeypatch.setattr(flow.sys, "argv", ["flow/run", "--figures"])
    with pytest.raises(flow.FlowError, match="no routed design"):
        flow.main()


def test_unknown_argument_fails(monkeypatch):
    monkeypatch.setattr(flow.sys, "argv", ["flow/run", "--figure"])
    with pytest.raises(flow.FlowError, match="unknown arguments"):
        flow.main()
