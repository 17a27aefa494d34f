"""Report readers of scripts/seq_flow.py on small hand-written reports."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import seq_flow  # noqa: E402


def test_router_violations_last_iteration():
    assert seq_flow.router_violations(CASES / "seq_flow_route.log", CASES / "seq_flow_route_drc.rpt") == 3


def test_router_log_and_report_disagree(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(seq_flow.FlowError, match="lists 0"):
        seq_flow.router_violations(CASES / "seq_flow_route.log", report)


def test_router_report_missing(tmp_path):
    with pytest.raises(seq_flow.FlowError, match="cannot read"):
        seq_flow.router_violations(CASES / "seq_flow_route.log", tmp_path / "none.rpt")


def test_antenna_last_check():
    assert seq_flow.antenna_violations(CASES / "seq_flow_route.log") == 2


def test_antenna_check_absent(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(seq_flow.FlowError, match="antenna"):
        seq_flow.antenna_violations(log)


def test_klayout_rules_apart_from_density():
    assert seq_flow.klayout_violations(CASES / "seq_flow_drc.lyrdb") == (2, 3)


def test_klayout_report_truncated(tmp_path):
    text = (CASES / "seq_flow_drc.lyrdb").read_text()
    report = tmp_path / "cut.lyrdb"
    report.write_text(text[: len(text) // 2])
    with pytest.raises(seq_flow.FlowError, match="not a report database"):
        seq_flow.klayout_violations(report)


def test_klayout_marker_of_unknown_rule(tmp_path):
    report = tmp_path / "renamed.lyrdb"
    report.write_text((CASES / "seq_flow_drc.lyrdb").read_text().replace("<category>'M2.b'", "<category>'M9.b'", 1))
    with pytest.raises(seq_flow.FlowError, match="unknown rule"):
        seq_flow.klayout_violations(report)


def test_slacks_keep_sign():
    text = "Found 0 unannotated drivers.\ncorner fast setup_slack_ns 9.6810 hold_slack_ns -0.0420\n"
    assert seq_flow.corner_slacks(text) == ("fast", 9.681, -0.042)


def test_slacks_garbled():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.corner_slacks("corner slow setup_slack_ns INF hold_slack_ns 0.1000\n")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.corner_slacks("corner slow setup_slack_ns 9.2306 hold_slack_ns 0.1x\n")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.corner_slacks("Error: read_spef failed\n")


def test_open_nets():
    assert seq_flow.open_nets("open net rst2\nopen net _07_\nopen_nets 2\n") == 2
    with pytest.raises(seq_flow.FlowError):
        seq_flow.open_nets("die_um 50.27 x 50.27\ncells 45\n")
