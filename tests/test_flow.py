from pathlib import Path

import pytest

from flerm import flow, logic
from flerm.reports import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def test_route_violations_counted_from_the_final_route():
    assert flow.route_violations(CASES / "route_drc.rpt", CASES / "route.log") == 3


def test_report_that_disagrees_with_the_route_log_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(ReportError):
        flow.route_violations(CASES / "route_drc.rpt", log)


def test_route_log_without_a_final_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("    Completing 100% with 0 violations.\n")
    empty = tmp_path / "drc.rpt"
    empty.write_text("")
    with pytest.raises(ReportError):
        flow.route_violations(empty, log)


def test_antenna_violations_from_the_last_check():
    assert flow.antenna_violations(CASES / "antennas.log", CASES / "route.log") == 1


def test_worst_slack_is_the_lower_of_setup_and_hold():
    assert flow.worst_slack(CASES / "corner_slow.rpt") == pytest.approx(0.4278)


def test_unconstrained_or_missing_corner_fails(tmp_path):
    with pytest.raises(ReportError):
        flow.worst_slack(CASES / "corner_garbled.rpt")
    with pytest.raises(ReportError):
        flow.worst_slack(tmp_path / "corner_fast.rpt")
    with pytest.raises(ReportError):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route.log")


def test_logic_runs_add_up(tmp_path, capsys):
    rtl = tmp_path / "rtl.log"
    rtl.write_text("failures = 0\nunknown_after_reset = 0\n")
    gate = tmp_path / "gate.log"
    gate.write_text("FAIL 950000: edge 2: mid-scale trial and HALF\nfailures = 2\nunknown_after_reset = 1\n")
    assert logic.main([f"rtl={rtl}", f"gate={gate}"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["failures = 2", "unknown_after_reset = 1"]
    assert out[0].startswith("gate: FAIL")


def test_unfinished_logic_run_fails(tmp_path):
    gate = tmp_path / "gate.log"
    gate.write_text("failures = 0\n")
    with pytest.raises(ReportError):
        logic.read_run(gate)
    with pytest.raises(ReportError):
        logic.read_run(tmp_path / "missing.log")
    assert logic.main([f"gate={gate}"]) == 1
