import shutil
from pathlib import Path

import pytest

from puf import flow_report
from puf.flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
GOOD = CASES / "good"
BASE = Path("sky130hd") / "puf_seq" / "base"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(GOOD, tmp_path / "run")
    return tmp_path / "run"


def figures_of(run):
    figures, _ = flow_report.flow_figures(run / "work", run / "timing")
    return figures


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# TIMING SESSIONS

def test_good_run_gives_the_worst_of_both_corners():
    figures, corners = flow_report.flow_figures(GOOD / "work", GOOD / "timing")
    assert figures["setup_slack_ns"] == pytest.approx(5.3715)
    assert figures["hold_slack_ns"] == pytest.approx(0.1056)
    assert corners == {"setup": "slow", "hold": "fast"}
    assert figures["setup_slack_fast_ns"] == pytest.approx(5.8233)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.5872)
    assert figures["violations"] == 0
    assert figures["derate_pct"] == 5.0
    assert figures["cells"] == 156


@pytest.mark.parametrize("first, second", [(1.5, 0.25), (0.25, 1.5)])
def test_worst_picks_the_lower_value_in_either_order(first, second):
    sessions = {"slow": {"hold_slack_ns": first}, "fast": {"hold_slack_ns": second}}
    value, corner = flow_report.worst(sessions, "hold_slack_ns")
    assert value == 0.25
    assert corner == ("fast" if second < first else "slow")


def test_swapped_corners_move_the_worst(run):
    replace_in(run / "timing" / "slow.log", "slow.hold_slack_ns = 0.5872", "slow.hold_slack_ns = 0.0312")
    replace_in(run / "timing" / "fast.log", "fast.setup_slack_ns = 5.8233", "fast.setup_slack_ns = 2.125")
    figures, corners = flow_report.flow_figures(run / "work", run / "timing")
    assert figures["hold_slack_ns"] == pytest.approx(0.0312)
    assert figures["setup_slack_ns"] == pytest.approx(2.125)
    assert corners == {"setup": "fast", "hold": "slow"}


def test_negative_slack_stays_negative(run, capsys):
    replace_in(run / "timing" / "fast.log", "fast.setup_slack_ns = 5.8233", "fast.setup_slack_ns = -0.4375")
    replace_in(run / "timing" / "slow.log", "slow.hold_slack_ns = 0.5872", "slow.hold_slack_ns = -0.0625")
    assert flow_report.main(["--work", str(run / "work"), "--timing", str(run / "timing")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.4375" in printed
    assert "hold_slack_ns = -0.0625" in printed


@pytest.mark.parametrize("old, new", [
    ("slow.hold_slack_ns = 0.5872", "slow.hold_slack_ns = 0.5872ns"),
    ("slow.hold_slack_ns = 0.5872", "slow.hold_slack_ns = nan"),
    ("slow.hold_slack_ns = 0.5872", "slow.hold_slack = 0.5872"),
    ("slow.unrouted_nets = 0\n", ""),
    ("slow.cells = 156", "slow.setup_slack_ns = 7.5"),
])
def test_garbled_timing_log_fails(run, old, new):
    replace_in(run / "timing" / "slow.log", old, new)
    with pytest.raises(FlowReportError):
        figures_of(run)


def test_unannotated_nets_fail(run):
    replace_in(run / "timing" / "fast.log", "fast.unannotated_nets = 0", "fast.unannotated_nets = 3")
    with pytest.raises(FlowReportError, match="parasitics"):
        figures_of(run)


@pytest.mark.parametrize("name", [
    "timing/slow.log", "timing/fast.session.sdc",
    f"work/logs/{BASE}/5_2_route.log",
    f"work/reports/{BASE}/5_route_drc.rpt",
    f"work/reports/{BASE}/drt_antennas.log",
])
def test_missing_report_fails(run, name):
    (run / name).unlink()
    with pytest.raises(FlowReportError, match="missing"):
        figures_of(run)
    assert flow_report.main(["--work", str(run / "work"), "--timing", str(run / "timing")]) == 1


# DERATE

@pytest.mark.parametrize("case, percent", [
    ("good/timing/slow.session.sdc", 5.0),
    ("split_derate.sdc", 4.0),
    ("narrowed_derate.sdc", 2.0),
])
def test_derate_is_the_least_margin(case, percent):
    assert flow_report.derate_pct((CASES / case).read_text()) == percent


def test_early_derate_above_one_counts_against_it():
    text = "set_timing_derate -early 1.0200\nset_timing_derate -late 1.0500\n"
    assert flow_report.derate_pct(text) == -2.0


@pytest.mark.parametrize("case", ["no_early_derate.sdc", "garbled_derate.sdc"])
def test_incomplete_or_garbled_derate_fails(case):
    with pytest.raises(FlowReportError):
        flow_report.derate_pct((CASES / case).read_text())


def test_no_derate_fails():
    with pytest.raises(FlowReportError, match="no derate"):
        flow_report.derate_pct("current_design puf_seq\n")


# ROUTE

def test_drc_report_counts_its_entries():
    assert flow_report.drc_report_count((CASES / "route_drc.rpt").read_text()) == 2
    assert flow_report.drc_report_count("") == 0


def test_unreadable_drc_report_fails():
    with pytest.raises(FlowReportError):
        flow_report.drc_report_count("Segmentation fault\n")


def test_route_figures_take_the_last_counts():
    route = flow_report.route_figures((CASES / "route_antenna.log").read_text(),
                                      (CASES / "route_drc.rpt").read_text(),
                                      (CASES / "antenna_report.log").read_text())
    assert route == {"drc_violations": 2, "antenna_nets": 3}


def test_route_log_count_above_the_report_wins():
    log = "[INFO DRT-0199]   Number of violations = 5.\n[INFO ANT-0002] Found 0 net violations.\n"
    route = flow_report.route_figures(log, (CASES / "route_drc.rpt").read_text(), "")
    assert route["drc_violations"] == 5


def test_antenna_report_without_a_count_fails():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    with pytest.raises(FlowReportError, match="antenna"):
        flow_report.route_figures(log, "", (CASES / "antenna_report.log").read_text())


@pytest.mark.parametrize("log", [
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n",
])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(FlowReportError, match="route log"):
        flow_report.route_figures(log, "", "")


def test_violations_add_up(run):
    reports = run / "work" / "reports" / BASE
    shutil.copy(CASES / "route_antenna.log", run / "work" / "logs" / BASE / "5_2_route.log")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "antenna_report.log", reports / "drt_antennas.log")
    replace_in(run / "timing" / "fast.log", "fast.unrouted_nets = 0", "fast.unrouted_nets = 4")
    figures = figures_of(run)
    assert figures["violations"] == 2 + 3 + 4
    assert figures["unrouted_nets"] == 4
