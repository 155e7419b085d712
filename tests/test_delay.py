# ---------------------------------------------------------------------------
# test_delay.py            loop delay bench on synthetic ramps
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "delay"
sys.path.insert(0, str(ROOT / "tools"))
import delay  # noqa: E402
import pairing_run  # noqa: E402
from measure import MeasureError  # noqa: E402

VL    = 0.42
VH    = 0.84
RISE  = 5e6     # V/s
FALL  = 4e6     # V/s
START = 4e-6
STEP  = 0.5e-9


# ---------------------------------------------------------------------------
# Synthetic ramps
# ---------------------------------------------------------------------------

def triangle(over_high, over_low, periods=12, rise=RISE, fall=FALL):
    """Ramp that rises at rise and falls at fall between VL - over_low and
    VH + over_high, opening half way down a fall. It rises through VH
    periods + 1 times."""
    top = VH + over_high
    bottom = VL - over_low
    swing = top - bottom
    corners = [(START, bottom + swing / 2), (START + swing / 2 / fall, bottom)]
    for _ in range(periods + 1):
        corners.append((corners[-1][0] + swing / rise, top))
        corners.append((corners[-1][0] + swing / fall, bottom))
    times, values = zip(*corners)

    # samples never land on a crossing
    time = np.arange(START + 0.123e-9, times[-1], STEP)
    ramp = np.interp(time, times, values)
    return time, ramp, np.full_like(time, VL), np.full_like(time, VH)


def overshoot(seconds, rise=RISE, fall=FALL):
    """Overshoot beyond a threshold that the ramp spends seconds beyond."""
    return seconds / (1 / rise + 1 / fall)


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# ---------------------------------------------------------------------------
# Loop delay of one waveform
# ---------------------------------------------------------------------------

def test_known_overshoots_give_the_known_delay():
    # 40 mV above VH: 8 ns rising on, 10 ns falling back.
    # 25 mV below VL: 6.25 ns falling on, 5 ns rising back.
    time, ramp, low, high = triangle(0.040, 0.025)
    total, above, below, count = delay.loop_delay(time, ramp, low, high)
    assert above == pytest.approx(18e-9, abs=1e-12)
    assert below == pytest.approx(11.25e-9, abs=1e-12)
    assert total == pytest.approx(29.25e-9, abs=1e-12)
    assert count == 12


def test_crossings_are_interpolated_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([-0.3, 0.1, 0.2, -0.2])
    rising, falling = delay.crossings(time, values)
    assert rising == pytest.approx([0.75e-9], abs=1e-15)
    assert falling == pytest.approx([2.5e-9], abs=1e-15)


def test_swapped_thresholds_fail():
    time, ramp, low, high = triangle(0.040, 0.025)
    with pytest.raises(MeasureError, match="VH"):
        delay.loop_delay(time, ramp, high, low)


def test_file_gives_the_delay_in_ns(tmp_path):
    time, ramp, low, high = triangle(0.040, 0.025)
    write_wrdata(tmp_path / "delay_code0.txt", time, ramp, low, high)
    assert delay.file_delay(tmp_path / "delay_code0.txt") == pytest.approx(29.25, abs=1e-3)


def test_file_with_the_thresholds_swapped_fails(tmp_path):
    time, ramp, low, high = triangle(0.040, 0.025)
    write_wrdata(tmp_path / "delay_code0.txt", time, ramp, high, low)
    with pytest.raises(MeasureError, match="delay_code0.txt"):
        delay.file_delay(tmp_path / "delay_code0.txt")


def test_ramp_that_never_reaches_vh_fails():
    time, ramp, low, high = triangle(-0.050, 0.025)
    with pytest.raises(MeasureError, match="never rises through VH"):
        delay.loop_delay(time, ramp, low, high)


def test_ramp_that_never_reaches_vl_fails():
    time, ramp, low, high = triangle(0.040, -0.050)
    with pytest.raises(MeasureError, match="never falls through VL"):
        delay.loop_delay(time, ramp, low, high)


def test_too_few_whole_periods_fail():
    time, ramp, low, high = triangle(0.040, 0.025, periods=delay.MIN_PERIODS - 1)
    with pytest.raises(MeasureError, match=f"{delay.MIN_PERIODS - 1} whole periods"):
        delay.loop_delay(time, ramp, low, high)


def test_threshold_kick_inside_a_period_fails():
    time, ramp, low, high = triangle(0.040, 0.025)
    falling = np.nonzero((np.diff(ramp) < 0) & (np.abs(ramp[:-1] - (VL + VH) / 2) < 0.005))[0]
    middle = time[falling[len(falling) // 2]]
    high[np.abs(time - middle) < 1e-9] = 0.0
    with pytest.raises(MeasureError, match="expected once each"):
        delay.loop_delay(time, ramp, low, high)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        delay.file_delay(tmp_path / "delay_code63.txt")


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="non-numeric"):
        delay.file_delay(CASES / "delay_garbled.txt")


def test_file_without_the_thresholds_fails():
    with pytest.raises(MeasureError, match="expected 3"):
        delay.file_delay(CASES / "delay_two_signals.txt")


# ---------------------------------------------------------------------------
# Excursions and the worst
# ---------------------------------------------------------------------------

def test_excursions_against_27c():
    table = {"a": {"27c": 30.0, "m40c": 30.5, "125c": 29.2}}
    found = delay.excursions(table, ("m40c", "125c"))
    assert [(round(value, 9), key, condition) for value, key, condition in found] == \
        [(0.5, "a", "m40c"), (-0.8, "a", "125c")]


@pytest.mark.parametrize("first, second, expected", [
    (-0.7, 0.4, (-0.7, "sf_high")),
    (0.4, -0.7, (-0.7, "fs_low")),
    (0.9, -0.3, (0.9, "sf_high")),
    (-0.3, 0.9, (0.9, "fs_low")),
])
def test_worst_takes_the_larger_magnitude_with_its_sign(first, second, expected):
    table = {"sf_high": {"27c": 30.0, "1v62": 30.0 + first, "1v98": 30.1},
             "fs_low":  {"27c": 40.0, "1v62": 40.0 + second, "1v98": 39.9}}
    value, key, condition = delay.worst(delay.excursions(table, ("1v62", "1v98")))
    assert (round(value, 9), key, condition) == (*expected, "1v62")


def test_missing_condition_fails():
    with pytest.raises(delay.BenchError, match="125c"):
        delay.excursions({"a": {"27c": 30.0, "m40c": 30.5}}, ("m40c", "125c"))


def test_non_finite_delay_fails():
    with pytest.raises(delay.BenchError, match="nan"):
        delay.excursions({"a": {"27c": float("nan"), "m40c": 30.5, "125c": 30.0}},
                         ("m40c", "125c"))


def test_worst_of_nothing_fails():
    with pytest.raises(delay.BenchError):
        delay.worst([])


# ---------------------------------------------------------------------------
# Whole bench on synthetic runs
# ---------------------------------------------------------------------------

CONDITION = {(temp, vdd): name for name, (temp, vdd) in delay.CONDITIONS.items()}


def fake_runs(monkeypatch, delays):
    """Stand in for ngspice: each run writes ramps whose loop delay in ns is
    delays(seed, pairing, condition, setting), split 3 to 2 between VH and
    VL. A delay of None leaves that file out."""
    def run(deck, process, res, cap, vdd, temp, netlist=None, folder=None, seed=None):
        assert Path(deck).name == "delay.sp" and res == cap and "core" in netlist
        condition = CONDITION[(temp, vdd)]
        folder.mkdir(parents=True, exist_ok=True)
        for setting, name in delay.SETTINGS.items():
            value = delays(seed, f"{process}_{res}", condition, setting)
            if value is None:
                continue
            seconds = value * 1e-9
            time, ramp, low, high = triangle(overshoot(0.6 * seconds), overshoot(0.4 * seconds))
            write_wrdata(folder / name, time, ramp, low, high)
        return []
    monkeypatch.setattr(pairing_run, "run", run)


def nominal(seed, pairing, condition, setting):
    value = {"code0": 30.0, "code63": 40.0}[setting]
    value += {"m40c": 0.3, "27c": 0.0, "125c": -0.6, "1v62": 0.2, "1v98": -0.1}[condition]
    if (pairing, setting, condition) == ("fs_low", "code63", "125c"):
        value += 2.0
    if (pairing, setting, condition) == ("sf_high", "code0", "1v62"):
        value -= 0.65
    return value


def bench(tmp_path, *extra):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core RAMP VSS\n.ends core\n")
    return ["--jobs", "2", "--netlist", str(netlist), "--folder", str(tmp_path / "runs"), *extra]


def printed(out):
    names = [line.split("=")[0].strip() for line in out.splitlines()]
    assert len(names) == len(set(names))
    return dict(pairing_run.figures(out))


def test_bench_prints_every_run_and_the_worst(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, nominal)
    assert delay.main(bench(tmp_path)) == 0
    out, err = capsys.readouterr()
    figures = printed(out)
    assert len(figures) == 4 * 2 * 5 + 2
    assert figures["fs_high_code0_m40c_loop_delay_ns"] == pytest.approx(30.3, abs=1e-3)
    assert figures["fs_high_code63_1v62_loop_delay_ns"] == pytest.approx(40.2, abs=1e-3)
    assert figures["delay_temp_ns"] == pytest.approx(1.4, abs=1e-3)
    assert figures["delay_supply_ns"] == pytest.approx(-0.45, abs=1e-3)
    assert "fs with passives low, code63, 125 C and 1.8 V" in err
    assert "sf with passives high, code0, 27 C and 1.62 V" in err


def test_bench_takes_the_worst_over_seeds(tmp_path, monkeypatch, capsys):
    def delays(seed, pairing, condition, setting):
        value = nominal(seed, pairing, condition, setting)
        if (seed, pairing, setting, condition) == (3, "sf_low", "code0", "m40c"):
            value -= 2.5
        return value
    fake_runs(monkeypatch, delays)
    assert delay.main(bench(tmp_path, "--seeds", "2", "3", "--pairings", "sf_low", "fs_low")) == 0
    out, err = capsys.readouterr()
    figures = printed(out)
    assert len(figures) == 2 * 2 * 2 * 5 + 2
    assert figures["seed3_sf_low_code0_m40c_loop_delay_ns"] == pytest.approx(27.8, abs=1e-3)
    assert "sf_low_code0_m40c_loop_delay_ns" not in figures
    assert figures["delay_temp_ns"] == pytest.approx(-2.2, abs=1e-3)
    assert "seed 3" in err


def test_bench_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def run(deck, process, res, cap, vdd, temp, netlist=None, folder=None, seed=None):
        if (process, res, temp) == ("fs", "high", 125):
            raise pairing_run.PairingError(f"ngspice failed in {folder}: Error: timestep too small")
        folder.mkdir(parents=True, exist_ok=True)
        for name in delay.SETTINGS.values():
            write_wrdata(folder / name, *triangle(0.040, 0.025))
        return []
    monkeypatch.setattr(pairing_run, "run", run)
    assert delay.main(bench(tmp_path)) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "fs_high at 125 C and 1.8 V" in err and "timestep too small" in err


def test_bench_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, lambda seed, pairing, condition, setting:
              None if (pairing, condition, setting) == ("sf_low", "1v98", "code63")
              else nominal(seed, pairing, condition, setting))
    assert delay.main(bench(tmp_path)) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "sf_low at 27 C and 1.98 V" in err and "delay_code63.txt: no such file" in err


def test_bench_does_not_read_a_stale_file(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "runs" / "fs_low" / "m40c"
    stale.mkdir(parents=True)
    write_wrdata(stale / "delay_code0.txt", *triangle(0.040, 0.025))
    fake_runs(monkeypatch, lambda seed, pairing, condition, setting:
              None if (pairing, condition, setting) == ("fs_low", "m40c", "code0")
              else nominal(seed, pairing, condition, setting))
    assert delay.main(bench(tmp_path)) != 0
    assert "fs_low at -40 C and 1.8 V" in capsys.readouterr().err


def test_bench_without_a_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert delay.main([]) != 0
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


@pytest.mark.parametrize("extra", [
    ["--pairings", "tt_high"],
    ["--pairings", "sf_high", "sf_high"],
    ["--seeds", "0"],
    ["--seeds", "2", "2"],
    ["--jobs", "0"],
])
def test_bad_options_fail(tmp_path, extra):
    with pytest.raises(SystemExit) as stop:
        delay.main(bench(tmp_path, *extra))
    assert stop.value.code != 0
