# ---------------------------------------------------------------------------
# test_logic.py            trim search bench runner and its logs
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

BENCH = logic.BENCHES["bench"]
RESET = logic.BENCHES["reset"]


def bench_log():
    return (CASES / "bench_nine_failures.log").read_text()


def reset_log():
    return (CASES / "reset_clean.log").read_text()


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def test_bench_log_gives_its_figure():
    assert logic.parse_log(bench_log(), BENCH) == 9


def test_reset_log_gives_its_figure():
    assert logic.parse_log(reset_log(), RESET) == 0
    text = reset_log().replace("unknown_outputs = 0", "unknown_outputs = 12")
    assert logic.parse_log(text, RESET) == 12


def test_log_without_end_marker_fails():
    with pytest.raises(logic.LogicError, match="end marker"):
        logic.parse_log(bench_log().replace("tb_trim_search: end\n", ""), BENCH)
    with pytest.raises(logic.LogicError, match="end marker"):
        logic.parse_log(reset_log().replace("tb_trim_reset: end\n", ""), RESET)


def test_other_bench_marker_is_not_taken():
    text = bench_log().replace("tb_trim_search: end", "tb_trim_reset: end")
    with pytest.raises(logic.LogicError, match="end marker"):
        logic.parse_log(text, BENCH)


@pytest.mark.parametrize("line", ["failures = nine", "failures = -9", "failures = 9.0",
                                  "failures = 9 cases", "failures =", "failures: 9"])
def test_garbled_figure_fails(line):
    text = bench_log().replace("failures = 9", line)
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_log(text, BENCH)


def test_missing_figure_fails():
    text = bench_log().replace("failures = 9\n", "")
    with pytest.raises(logic.LogicError, match="0 'failures' lines"):
        logic.parse_log(text, BENCH)


def test_two_figure_lines_fail():
    text = bench_log().replace("failures = 9\n", "failures = 9\nfailures = 0\n")
    with pytest.raises(logic.LogicError, match="2 'failures' lines"):
        logic.parse_log(text, BENCH)


@pytest.mark.parametrize("phase", ["production done_after_slowest_restart",
                                   "reduced reset_in_middle_search"])
def test_reset_log_missing_a_phase_fails(phase):
    text = reset_log().replace(f"phase {phase}\n", "")
    with pytest.raises(logic.LogicError, match=phase):
        logic.parse_log(text, RESET)


def test_reset_log_with_failed_check_fails():
    text = reset_log().replace("unknown_outputs = 0",
                               "FAIL reduced: DONE not cleared at once by reset\nunknown_outputs = 0")
    with pytest.raises(logic.LogicError, match="DONE not cleared"):
        logic.parse_log(text, RESET)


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
    tools = fake_tools(tmp_path / "bin", COMPILES, f"cat <<'END'\n{log}END")
    result = run_logic(tmp_path, tools)
    assert result.returncode != 0
    assert "end marker" in result.stderr
    assert result.stdout == ""


def test_figure_reaches_stdout_alone(tmp_path):
    tools = fake_tools(tmp_path / "bin", COMPILES, f"cat <<'END'\n{bench_log()}END")
    result = run_logic(tmp_path, tools)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 9\n"
    assert (tmp_path / "run" / "tb_trim_search.log").read_text() == bench_log()
