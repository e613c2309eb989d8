"""Tests of the logic flow's report readers"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "scripts" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)
FlowError = logic_flow.FlowError

# Test inputs written from one OpenROAD session on a routed copy of the logic, with one cell moved onto
# another and the side-area antenna ratio of met1 to met3 lowered to 20, then detailed_route for one
# iteration and check_antennas: logic_flow_route.txt keeps only the log's violation totals, and
# logic_flow_drc.rpt and logic_flow_antenna.txt are the session's two reports. logic_flow_timing_slow.txt
# keeps the lines of timing.tcl's slow-corner log that the parser reads.
ROUTE_LOG = (CASES / "logic_flow_route.txt").read_text()
DRC_REPORT = (CASES / "logic_flow_drc.rpt").read_text()
ANTENNA_REPORT = (CASES / "logic_flow_antenna.txt").read_text()
TIMING_SLOW = (CASES / "logic_flow_timing_slow.txt").read_text()


def with_slack(setup, hold):
    text = TIMING_SLOW.replace("worst slack max 19.9073", f"worst slack max {setup}")
    return text.replace("worst slack min 1.5150", f"worst slack min {hold}")


def test_drc_known_answer():
    assert logic_flow.count_drc(DRC_REPORT, ROUTE_LOG) == 2


def test_drc_clean_report_is_empty():
    assert logic_flow.count_drc("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_drc_takes_the_last_total():
    log = "[INFO DRT-0199]   Number of violations = 7.\n" + ROUTE_LOG
    assert logic_flow.count_drc(DRC_REPORT, log) == 2
    with pytest.raises(FlowError, match="holds 2 violations, its log 7"):
        logic_flow.count_drc(DRC_REPORT, ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 7.\n")


def test_drc_garbled_report_fails():
    with pytest.raises(FlowError, match="unreadable line"):
        logic_flow.count_drc("Tool failed before the report was written\n", ROUTE_LOG)
    with pytest.raises(FlowError, match="unreadable line"):
        logic_flow.count_drc("\tsrcs: net:net4\n", ROUTE_LOG)


def test_drc_log_without_total_fails():
    with pytest.raises(FlowError, match="no detailed routing total"):
        logic_flow.count_drc("", "")


def test_antenna_known_answer():
    assert logic_flow.count_antenna(ANTENNA_REPORT, ROUTE_LOG) == 3


def test_antenna_clean_report_is_empty():
    assert logic_flow.count_antenna("", "[INFO ANT-0002] Found 0 net violations.\n") == 0


def test_antenna_count_disagrees_with_log():
    log = ROUTE_LOG.replace("Found 3 net violations", "Found 2 net violations")
    with pytest.raises(FlowError, match="marks 3 nets, its log 2"):
        logic_flow.count_antenna(ANTENNA_REPORT, log)


def test_antenna_garbled_report_fails():
    with pytest.raises(FlowError, match="unreadable line"):
        logic_flow.count_antenna(ANTENNA_REPORT.replace("Partial area ratio:", "Partial area rat"), ROUTE_LOG)
    with pytest.raises(FlowError, match="outside any net"):
        logic_flow.count_antenna("      Required ratio:   20.00 (Side area) (VIOLATED)\n", ROUTE_LOG)


def test_timing_known_answer():
    assert logic_flow.parse_timing(TIMING_SLOW, "slow") == (19.9073, 1.515)


# the worst of setup and hold, in both orders and with a negative slack
@pytest.mark.parametrize("setup, hold, worst", [
    (0.3, 1.5, 0.3),
    (1.5, 0.3, 0.3),
    (-0.25, 0.5, -0.25),
    (0.5, -0.25, -0.25),
])
def test_timing_worst_of_setup_and_hold(setup, hold, worst):
    assert min(logic_flow.parse_timing(with_slack(setup, hold), "slow")) == pytest.approx(worst)


def test_timing_missing_slack_fails():
    text = TIMING_SLOW.replace("worst slack min 1.5150", "")
    with pytest.raises(FlowError, match="no worst min slack"):
        logic_flow.parse_timing(text, "slow")


def test_timing_untimed_fails():
    with pytest.raises(FlowError, match="no path was timed"):
        logic_flow.parse_timing(with_slack("INF", 1.5), "slow")
    with pytest.raises(FlowError, match="no path was timed"):
        logic_flow.parse_timing(with_slack(1.0e30, 1.5), "slow")


def test_timing_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        logic_flow.parse_timing(with_slack("1.2.3", 1.5), "slow")


def test_timing_wrong_corner_fails():
    with pytest.raises(FlowError, match="no parasitic annotation line"):
        logic_flow.parse_timing(TIMING_SLOW, "fast")


def test_timing_unannotated_fails():
    text = TIMING_SLOW.replace("0 unannotated loaded drivers", "2 unannotated loaded drivers")
    with pytest.raises(FlowError, match="2 loaded drivers have no routed parasitics"):
        logic_flow.parse_timing(text, "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="is missing"):
        logic_flow.read_text(tmp_path / "5_route_drc.rpt")


def test_flow_home_unset_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert logic_flow.main(["--out", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "FLOW_HOME is not set" in output
    assert "_slack_ns =" not in output
