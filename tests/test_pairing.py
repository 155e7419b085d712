# ---------------------------------------------------------------------------
# test_pairing.py          worst pairing of the range and overlap bench
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pairing"
sys.path.insert(0, str(ROOT / "tools"))
import pairing  # noqa: E402
import pairing_run  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def test_range_log_gives_its_figures():
    found = pairing.read_figures(case("range.log"), pairing.FIGURES["range"])
    assert found == {"freq_code0_mhz": 4.28409, "freq_code63_mhz": 2.07233,
                     "margin_code0_pct": 7.10225, "margin_code63_pct": 48.1917}


def test_overlap_log_gives_both_pairs():
    found = pairing.read_figures(case("overlap.log"), pairing.FIGURES["overlap"])
    assert found["overlap_01_pct"] == 1.27183
    assert found["overlap_12_pct"] == 1.1161


@pytest.mark.parametrize("name, deck, says", [
    ("range_missing.log",    "range",   "printed 0 times"),
    ("range_garbled.log",    "range",   "not a number"),
    ("range_two_points.log", "range",   "not a number"),
    ("overlap_nan.log",      "overlap", "not finite"),
])
def test_missing_or_garbled_figure_fails(name, deck, says):
    with pytest.raises(pairing.BenchError, match=says):
        pairing.read_figures(case(name), pairing.FIGURES[deck])


def test_figure_printed_twice_fails():
    text = case("range.log") + "margin_code0_pct = 9.5\n"
    with pytest.raises(pairing.BenchError, match="2 times"):
        pairing.read_figures(text, pairing.FIGURES["range"])


def test_runner_skips_a_malformed_number():
    assert pairing_run.figures("a = 2.0.7\nb = -1.5e-3\n") == [("b", -1.5e-3)]


# ---------------------------------------------------------------------------
# Worst pairing
# ---------------------------------------------------------------------------

def test_worst_margin_of_known_figures():
    table = {("tt", "high"): {"margin_code0_pct": 9.67},
             ("ss", "high"): {"margin_code0_pct": 12.01},
             ("ff", "high"): {"margin_code0_pct": 7.10},
             ("ff", "low"):  {"margin_code0_pct": 61.29}}
    assert pairing.worst(table, ["margin_code0_pct"]) == (7.10, ("ff", "high"), "margin_code0_pct")


@pytest.mark.parametrize("first, second, expected", [
    (3.0, 5.0, ("ss", "low")),
    (5.0, 3.0, ("tt", "high")),
])
def test_worst_takes_the_lower_in_either_order(first, second, expected):
    table = {("ss", "low"): {"margin_code63_pct": first},
             ("tt", "high"): {"margin_code63_pct": second}}
    value, where, _ = pairing.worst(table, ["margin_code63_pct"])
    assert value == 3.0 and where == expected


@pytest.mark.parametrize("lower, upper, expected", [
    (-0.2, 0.9, "overlap_01_pct"),
    (0.9, -0.2, "overlap_12_pct"),
])
def test_worst_overlap_names_its_pair(lower, upper, expected):
    table = {("ff", "high"): {"overlap_01_pct": 1.2, "overlap_12_pct": 1.1},
             ("ss", "low"):  {"overlap_01_pct": lower, "overlap_12_pct": upper}}
    assert pairing.worst(table, ["overlap_01_pct", "overlap_12_pct"]) == (-0.2, ("ss", "low"), expected)


def test_worst_with_a_pairing_missing_its_figure_fails():
    table = {("tt", "high"): {"margin_code0_pct": 9.67}, ("ff", "high"): {}}
    with pytest.raises(pairing.BenchError, match="ff_high"):
        pairing.worst(table, ["margin_code0_pct"])


def test_worst_of_nothing_fails():
    with pytest.raises(pairing.BenchError):
        pairing.worst({}, ["margin_code0_pct"])


# ---------------------------------------------------------------------------
# Whole bench on recorded logs
# ---------------------------------------------------------------------------

def fake_runs(monkeypatch, logs):
    """Stand in for ngspice: each run copies a recorded log, chosen by deck
    and pairing label, into its run folder."""
    def run(deck, process, res, cap, vdd, temp, netlist=None, folder=None):
        assert res == cap and (vdd, temp) == (1.8, 27) and "core" in netlist
        name = logs(Path(deck).stem, f"{process}_{res}")
        if name is None:
            raise pairing_run.PairingError(f"ngspice failed in {folder}: Error: timestep too small")
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, folder / "run.log")
        return []
    monkeypatch.setattr(pairing_run, "run", run)


def bench(tmp_path, jobs=3):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core RAMP VSS\n.ends core\n")
    return ["--jobs", str(jobs), "--netlist", str(netlist), "--folder", str(tmp_path / "runs")]


def test_bench_prints_every_pairing_and_the_worst(tmp_path, monkeypatch, capsys):
    slow = {"tt_low": "range_slow_tt_low.log"}
    text = case("range.log").replace("margin_code63_pct = 48.1917", "margin_code63_pct = 1.5")
    (tmp_path / "range_slow_tt_low.log").write_text(text)

    def logs(deck, where):
        if deck == "range" and where in slow:
            return tmp_path / slow[where]
        return f"{deck}.log"
    fake_runs(monkeypatch, logs)

    assert pairing.main(bench(tmp_path)) == 0
    out, err = capsys.readouterr()
    figures = dict(pairing_run.figures(out))
    for process in ("tt", "ss", "ff"):
        for passives in ("high", "low"):
            assert f"{process}_{passives}_margin_code0_pct" in figures
            assert f"{process}_{passives}_overlap_12_pct" in figures
    assert figures["margin_code63_pct"] == 1.5
    assert figures["margin_code0_pct"] == 7.10225
    assert figures["overlap_pct"] == 1.1161
    assert "tt with passives low" in err


def test_bench_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, lambda deck, where: None if (deck, where) == ("overlap", "ff_high")
              else f"{deck}.log")
    assert pairing.main(bench(tmp_path)) != 0
    err = capsys.readouterr().err
    assert "overlap at ff with passives high" in err and "timestep too small" in err


def test_bench_fails_on_a_garbled_figure(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, lambda deck, where: "range_garbled.log" if (deck, where) == ("range", "ss_high")
              else f"{deck}.log")
    assert pairing.main(bench(tmp_path)) != 0
    out, err = capsys.readouterr()
    assert pairing_run.figures(out) == []
    assert "range at ss with passives high" in err


def test_bench_without_a_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pairing.main([]) != 0
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
