# ---------------------------------------------------------------------------
# test_flow.py             flow script report parsing and failures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tools"))
import flow  # noqa: E402


def slacks(name):
    path = CASES / name
    return flow.worst_slacks(path.read_text(), path)


# ---------------------------------------------------------------------------
# Timing logs
# ---------------------------------------------------------------------------

def test_missed_setup_keeps_its_sign():
    assert slacks("timing_setup_missed.log") == (-0.25, 0.031)


def test_missed_hold_keeps_its_sign():
    assert slacks("timing_hold_missed.log") == (12.5, -0.042)


@pytest.mark.parametrize("name, message", [
    ("timing_no_hold.log",       "no worst hold slack"),
    ("timing_unconstrained.log", "no path was timed"),
    ("timing_twice.log",         "reported twice"),
    ("timing_garbled.log",       "not a number"),
])
def test_bad_timing_log_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        slacks(name)


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError, match="no worst setup slack"):
        flow.worst_slacks("", "empty.log")


# ---------------------------------------------------------------------------
# Route DRC reports
# ---------------------------------------------------------------------------

def test_violations_are_counted():
    assert flow.route_violations(CASES / "drc_three.rpt") == 3


def test_empty_report_is_clean():
    assert flow.route_violations(CASES / "drc_empty.rpt") == 0


@pytest.mark.parametrize("name, message", [
    ("drc_cut.rpt",     "cut short"),
    ("drc_garbled.rpt", r"drc_garbled.rpt:4: unexpected line"),
    ("drc_missing.rpt", "no DRC report"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(CASES / name)


# ---------------------------------------------------------------------------
# Tools, runs and figures
# ---------------------------------------------------------------------------

def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setenv("PATH", "/nonexistent")
    assert flow.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "make is not on PATH" in output.err


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME is not set"):
        flow.environment()


def test_failed_run_fails(tmp_path):
    command = [sys.executable, "-c", "import sys; sys.exit(3)"]
    with pytest.raises(flow.FlowError, match="exit code 3"):
        flow.run(command, tmp_path / "run.log", 30)


def test_run_past_its_limit_fails(tmp_path):
    command = [sys.executable, "-c", "import time; time.sleep(30)"]
    with pytest.raises(flow.FlowError, match="past its limit of 1 s"):
        flow.run(command, tmp_path / "run.log", 1)


def test_missing_design_fails(tmp_path):
    variables = {"RESULTS_DIR": str(tmp_path), "SLOW_LIB_FILES": str(tmp_path / "slow.lib")}
    with pytest.raises(flow.FlowError, match="6_final.odb: no such file"):
        flow.time_corner(tmp_path, {}, variables, "slow")


def test_figures_are_printed(monkeypatch, capsys):
    corners = {"slow": (-0.25, 0.031), "fast": (12.5, -0.042)}
    monkeypatch.setattr(flow, "environment", lambda: {})
    monkeypatch.setattr(flow, "work_folder", lambda: Path("."))
    monkeypatch.setattr(flow, "flow_variables", lambda folder, env: {"REPORTS_DIR": "."})
    monkeypatch.setattr(flow, "run_flow", lambda folder, env: None)
    monkeypatch.setattr(flow, "route_violations", lambda report: 2)
    monkeypatch.setattr(flow, "time_corner", lambda folder, env, variables, corner: corners[corner])
    assert flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "setup_slack_slow_ns = -0.2500",
        "hold_slack_slow_ns = 0.0310",
        "setup_slack_fast_ns = 12.5000",
        "hold_slack_fast_ns = -0.0420",
    ]
