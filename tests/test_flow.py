# ==============================================================================
# test_flow.py  reports and figures of the flow script
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402


def corner(name):
    return flow.read_report(CASES / name, flow.SLACKS, flow.ELECTRICAL)


def antennas(name="layout_checks.rpt"):
    return flow.read_report(CASES / name, counts=flow.ANTENNA)["antenna_violations"]


def test_report_known_answer():
    figures = corner("timing_slow.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.30)
    assert figures["max_fanout_violations"] == 2


def test_route_drc_known_answer():
    assert flow.count_route_drc(CASES / "route_drc_two.rpt") == 2
    assert flow.count_route_drc(CASES / "route_drc_clean.rpt") == 0


def test_violations_added_over_corners_and_layout():
    corners = {"slow": corner("timing_slow.rpt"), "fast": corner("timing_fast.rpt")}
    figures = flow.combine(corners, flow.count_route_drc(CASES / "route_drc_two.rpt"), antennas())
    assert figures["violations"] == (1 + 2) + 3 + 2 + 1


def test_worst_slacks_from_either_corner():
    slow, fast = corner("timing_slow.rpt"), corner("timing_fast.rpt")
    figures = flow.combine({"slow": slow, "fast": fast}, 0, 0)
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)

    # the same reports under swapped corner names
    figures = flow.combine({"slow": fast, "fast": slow}, 0, 0)
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.combine({"slow": corner("timing_slow.rpt")}, 0, 0)


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        corner("timing_typical.rpt")


def test_missing_figure_fails():
    with pytest.raises(flow.FlowError):
        corner("timing_no_fanout.rpt")


def test_infinite_slack_fails():
    with pytest.raises(flow.FlowError):
        corner("timing_infinite_hold.rpt")


def test_garbled_line_fails():
    with pytest.raises(flow.FlowError):
        antennas("layout_garbled.rpt")
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(CASES / "route_drc_garbled.rpt")


def test_missing_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(CASES / "route_drc_absent.rpt")


def test_fractional_count_fails(tmp_path):
    report = tmp_path / "layout.rpt"
    report.write_text("antenna_violations = 0.5\n")
    with pytest.raises(flow.FlowError):
        flow.read_report(report, counts=flow.ANTENNA)


def test_repeated_figure_fails(tmp_path):
    report = tmp_path / "layout.rpt"
    report.write_text("antenna_violations = 0\nantenna_violations = 3\n")
    with pytest.raises(flow.FlowError):
        flow.read_report(report, counts=flow.ANTENNA)


def test_failed_step_prints_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    assert flow.main([]) == 1
    assert "=" not in capsys.readouterr().out
