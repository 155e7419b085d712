# ---------------------------------------------------------------------------
# test_logic.py            logic bench runner and its logs
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "tools"))
import logic  # noqa: E402

SEARCH, SPREAD = logic.BENCHES["bench"]
RESET, = logic.BENCHES["reset"]


def bench_log():
    return (CASES / "bench_nine_failures.log").read_text()


def spread_log():
    return (CASES / "spread_two_failures.log").read_text()


def reset_log():
    return (CASES / "reset_clean.log").read_text()


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def test_bench_log_gives_its_figure():
    assert logic.parse_log(bench_log(), SEARCH) == 9


def test_spread_log_gives_its_figure():
    assert logic.parse_log(spread_log(), SPREAD) == 2


def test_reset_log_gives_its_figure():
    assert logic.parse_log(reset_log(), RESET) == 0
    text = reset_log().replace("unknown_outputs = 0", "unknown_outputs = 12")
    assert logic.parse_log(text, RESET) == 12


def test_log_without_end_marker_fails():
    with pytest.raises(logic.LogicError, match="end marker"):
        logic.parse_log(bench_log().replace("tb_trim_search: end\n", ""), SEARCH)
    with pytest.raises(logic.LogicError, match="end marker"):
        logic.parse_log(reset_log().replace("tb_trim_reset: end\n", ""), RESET)


def test_other_bench_marker_is_not_taken():
    text = bench_log().replace("tb_trim_search: end", "tb_trim_reset: end")
    with pytest.raises(logic.LogicError, match="end marker"):
        logic.parse_log(text, SEARCH)
    with pytest.raises(logic.LogicError, match="tb_spread log holds its end marker 0 times"):
        logic.parse_log(bench_log(), SPREAD)


def test_spread_log_without_end_marker_fails():
    with pytest.raises(logic.LogicError, match="end marker"):
        logic.parse_log(spread_log().replace("tb_spread: end\n", "tb_spread: time-out\n"), SPREAD)


@pytest.mark.parametrize("line", ["failures = two", "failures = 2.0", "failures = -2"])
def test_garbled_spread_figure_fails(line):
    text = spread_log().replace("failures = 2\n", line + "\n")
    with pytest.raises(logic.LogicError, match="tb_spread figure line is garbled"):
        logic.parse_log(text, SPREAD)


@pytest.mark.parametrize("line", ["failures = nine", "failures = -9", "failures = 9.0",
                                  "failures = 9 cases", "failures =", "failures: 9"])
def test_garbled_figure_fails(line):
    text = bench_log().replace("failures = 9", line)
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_log(text, SEARCH)


def test_missing_figure_fails():
    text = bench_log().replace("failures = 9\n", "")
    with pytest.raises(logic.LogicError, match="0 'failures' lines"):
        logic.parse_log(text, SEARCH)


def test_two_figure_lines_fail():
    text = bench_log().replace("failures = 9\n", "failures = 9\nfailures = 0\n")
    with pytest.raises(logic.LogicError, match="2 'failures' lines"):
        logic.parse_log(text, SEARCH)


@pytest.mark.parametrize("phase", ["production done_after_slowest_restart",
                                   "reduced reset_in_middle_search"])
def test_reset_log_missing_a_phase_fails(phase):
    text = reset_log().replace(f"phase {phase}\n", "")
    with pytest.raises(logic.LogicError, match=phase):
        logic.parse_log(text, RESET)


def test_reset_log_missing_a_spread_phase_fails():
    text = reset_log().replace("phase production reset_in_sweep\n", "")
    with pytest.raises(logic.LogicError, match="production reset_in_sweep"):
        logic.parse_log(text, RESET)


def test_reset_log_with_failed_check_fails():
    text = reset_log().replace("unknown_outputs = 0",
                               "FAIL reduced: DONE not cleared at once by reset\nunknown_outputs = 0")
    with pytest.raises(logic.LogicError, match="DONE not cleared"):
        logic.parse_log(text, RESET)


# ---------------------------------------------------------------------------
# Sums over benches
# ---------------------------------------------------------------------------

def swapped_logs():
    """The search log with 2 failures and the spread log with 9."""
    return {"tb_trim_search": bench_log().replace("failures = 9\n", "failures = 2\n"),
            "tb_spread": spread_log().replace("failures = 2\n", "failures = 9\n")}


def test_failures_are_summed_in_both_orders():
    logs = {"tb_trim_search": bench_log(), "tb_spread": spread_log()}
    assert logic.total(logic.BENCHES["bench"], logs) == 11
    assert logic.total(logic.BENCHES["bench"], swapped_logs()) == 11
    assert logic.total(logic.BENCHES["bench"][::-1], logs) == 11


def test_one_bench_alone_gives_its_own_figure():
    assert logic.total((SPREAD,), {"tb_spread": spread_log()}) == 2
    assert logic.total((SEARCH,), swapped_logs()) == 2


def test_missing_log_of_one_bench_fails():
    with pytest.raises(logic.LogicError, match="no log from tb_spread"):
        logic.total(logic.BENCHES["bench"], {"tb_trim_search": bench_log()})


@pytest.mark.parametrize("bench, old, new", [
    ("tb_spread",      "tb_spread: end\n",      ""),
    ("tb_spread",      "failures = 2\n",        "failures = two\n"),
    ("tb_trim_search", "tb_trim_search: end\n", ""),
    ("tb_trim_search", "failures = 9\n",        "failures = 9 cases\n"),
])
def test_one_bad_log_fails_the_sum(bench, old, new):
    logs = {"tb_trim_search": bench_log(), "tb_spread": spread_log()}
    logs[bench] = logs[bench].replace(old, new)
    with pytest.raises(logic.LogicError, match=bench):
        logic.total(logic.BENCHES["bench"], logs)


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def fake_tools(folder, iverilog, vvp):
    folder.mkdir()
    for name, body in (("iverilog", iverilog), ("vvp", vvp)):
        path = folder / name
        path.write_text("#!/bin/sh\n" + body + "\n")
        path.chmod(0o755)
    return f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin"


# creates the image named after -o, as iverilog does
COMPILES = 'while [ "$1" != "-o" ]; do shift; done; touch "$2"'


def simulates(search, spread):
    """A vvp that prints each bench's log, chosen by the image's name."""
    return (f'case "$2" in\n*tb_spread.vvp) cat <<\'END\'\n{spread}END\n;;\n'
            f'*) cat <<\'END\'\n{search}END\n;;\nesac')


def run_logic(tmp_path, path, bench="bench"):
    env = dict(os.environ, PATH=str(path), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "logic.py"), bench],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_missing_iverilog_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_logic(tmp_path, empty)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert result.stdout == ""


def test_failed_compile_fails(tmp_path):
    tools = fake_tools(tmp_path / "bin", "echo 'tb.sv:3: syntax error' >&2; exit 2", "exit 0")
    result = run_logic(tmp_path, tools)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr and "syntax error" in result.stderr
    assert result.stdout == ""


def test_crashed_simulation_fails(tmp_path):
    tools = fake_tools(tmp_path / "bin", COMPILES, "echo 'failures = 0'; kill -SEGV $$")
    result = run_logic(tmp_path, tools)
    assert result.returncode != 0
    assert "signal" in result.stderr
    assert result.stdout == ""


def test_simulation_short_of_its_end_fails(tmp_path):
    log = bench_log().replace("tb_trim_search: end\n", "")
    tools = fake_tools(tmp_path / "bin", COMPILES, simulates(log, spread_log()))
    result = run_logic(tmp_path, tools)
    assert result.returncode != 0
    assert "end marker" in result.stderr
    assert result.stdout == ""


def test_spread_bench_short_of_its_end_fails(tmp_path):
    log = spread_log().replace("tb_spread: end\n", "tb_spread: time-out\n")
    tools = fake_tools(tmp_path / "bin", COMPILES, simulates(bench_log(), log))
    result = run_logic(tmp_path, tools)
    assert result.returncode != 0
    assert "tb_spread log holds its end marker 0 times" in result.stderr
    assert result.stdout == ""


def test_figure_reaches_stdout_alone(tmp_path):
    tools = fake_tools(tmp_path / "bin", COMPILES, simulates(bench_log(), spread_log()))
    result = run_logic(tmp_path, tools)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 11\n"
    assert (tmp_path / "run" / "tb_trim_search.log").read_text() == bench_log()
    assert (tmp_path / "run" / "tb_spread.log").read_text() == spread_log()


def test_summed_figure_in_the_other_order(tmp_path):
    logs = swapped_logs()
    tools = fake_tools(tmp_path / "bin", COMPILES, simulates(logs["tb_trim_search"], logs["tb_spread"]))
    result = run_logic(tmp_path, tools)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 11\n"


def test_reset_figure_reaches_stdout_alone(tmp_path):
    tools = fake_tools(tmp_path / "bin", COMPILES, f"cat <<'END'\n{reset_log()}END")
    result = run_logic(tmp_path, tools, "reset")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 0\n"
