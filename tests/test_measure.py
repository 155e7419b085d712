# ---------------------------------------------------------------------------
# test_measure.py            known-answer tests of tools/measure.py
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure                                      # noqa: E402
from measure import MeasureError                    # noqa: E402

CASES = ROOT / "tests" / "cases"

PERIOD = 250e-9
DUTY   = 0.3
RISE   = 1e-9
VDD    = 1.8


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def square_wave(rising, highs, level=VDD):
    """Piecewise-linear clock whose rising edges cross level/2 exactly at
    the given times and stay high for the given durations."""
    points = [(rising[0] - 100 * RISE, 0.0)]
    for edge, high in zip(rising, highs):
        points += [(edge - RISE / 2, 0.0), (edge + RISE / 2, level),
                   (edge + high - RISE / 2, level), (edge + high + RISE / 2, 0.0)]
    time, values = zip(*points)
    return np.array(time), np.array(values)


def regular_clock(count, offset=10e-9):
    rising = offset + PERIOD * np.arange(count)
    return rising, square_wave(rising, np.full(count, DUTY * PERIOD))


def clock_with_periods(first_edge, lengths):
    rising = first_edge + np.concatenate(([0.0], np.cumsum(lengths)))
    return rising, square_wave(rising, 0.4 * np.append(lengths, lengths[-1]))


def supply_ramp(time, ramp):
    return VDD * np.clip(time / ramp, 0.0, 1.0)


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def test_read_two_signals(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "two.txt", time, 2 * time, -time)
    read_time, (first, second) = measure.read_wrdata(tmp_path / "two.txt", count=2)
    assert np.allclose(read_time, time)
    assert np.allclose(first, 2 * time)
    assert np.allclose(second, -time)


def test_read_one_signal(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_wrdata(tmp_path / "one.txt", time, time + 1)
    _, signals = measure.read_wrdata(tmp_path / "one.txt")
    assert len(signals) == 1 and np.allclose(signals[0], time + 1)


def test_wrong_signal_count(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_wrdata(tmp_path / "one.txt", time, time)
    with pytest.raises(MeasureError, match="expected 2"):
        measure.read_wrdata(tmp_path / "one.txt", count=2)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt",     "empty"),
    ("wrdata_text.txt",      "non-numeric"),
    ("wrdata_odd.txt",       "pairs"),
    ("wrdata_ragged.txt",    "columns"),
    ("wrdata_backwards.txt", "does not increase"),
])
def test_garbled_files(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name)


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------

def test_rising_edges_not_falling():
    rising, (time, clock) = regular_clock(8)
    edges = measure.rising_edges(time, clock, VDD / 2)
    assert np.allclose(edges, rising, rtol=0, atol=1e-15)


def test_frequency_of_square_wave():
    _, (time, clock) = regular_clock(40)
    freq = measure.frequency(time, clock, VDD / 2, 1e-6, 9e-6)
    assert freq == pytest.approx(4.0e6, rel=1e-9)


def test_frequency_uses_only_window_edges():
    lengths = np.array([300e-9] * 10 + [250e-9] * 30)
    rising, (time, clock) = clock_with_periods(10e-9, lengths)
    start = rising[10] - 1e-9
    freq = measure.frequency(time, clock, VDD / 2, start, rising[-1] + 1e-9)
    assert freq == pytest.approx(4.0e6, rel=1e-9)


def test_too_few_edges():
    _, (time, clock) = regular_clock(3)
    with pytest.raises(MeasureError, match="at least 2"):
        measure.frequency(time, clock, VDD / 2, 0.2e-6, 0.4e-6)


def test_current_over_whole_periods():
    # 10 uA while the clock is high and 50 uA while it is low
    _, (time, clock) = regular_clock(40)
    fine = np.linspace(time[0], time[-1], 400001)
    current = np.where(np.interp(fine, time, clock) > VDD / 2, 10e-6, 50e-6)
    clock_fine = np.interp(fine, time, clock)
    mean = measure.period_mean(fine, current, clock_fine, VDD / 2, 1.03e-6, 8.9e-6)
    assert mean == pytest.approx(DUTY * 10e-6 + (1 - DUTY) * 50e-6, rel=2e-3)


def test_error_sign():
    assert measure.error_pct(4.02e6, 4.0e6) == pytest.approx(0.5)
    assert measure.error_pct(3.98e6, 4.0e6) == pytest.approx(-0.5)


# ---------------------------------------------------------------------------
# Start-up settling
# ---------------------------------------------------------------------------

def settle_case(ramp, settled, slow_first):
    """Clock whose periods are off by 5 % until an edge at time settled."""
    early = 1.05 * PERIOD if slow_first else 0.95 * PERIOD
    count = int(np.floor((settled - 0.2e-6) / early))
    first = settled - count * early
    lengths = np.array([early] * count + [PERIOD] * 60)
    rising, (time, clock) = clock_with_periods(first, lengths)
    fine = np.union1d(np.union1d(time, [0.0, ramp]), np.linspace(0, time[-1], 20001))
    return fine, supply_ramp(fine, ramp), np.interp(fine, time, clock)


@pytest.mark.parametrize("slow_first", [True, False])
def test_settled_before_supply(slow_first):
    time, supply, clock = settle_case(ramp=20e-6, settled=10e-6, slow_first=slow_first)
    assert measure.settle_us(time, supply, clock) == 0.0


@pytest.mark.parametrize("slow_first", [True, False])
def test_settled_after_supply(slow_first):
    ramp = 10e-9
    supply_reached = 0.99 * ramp
    time, supply, clock = settle_case(ramp, supply_reached + 5e-6, slow_first)
    assert measure.supply_time(time, supply) == pytest.approx(supply_reached, rel=1e-6)
    assert measure.settle_us(time, supply, clock) == pytest.approx(5.0, abs=1e-6)


def test_late_period_outside_band():
    # a single 2 % long period late in the record restarts the settled run
    lengths = np.array([PERIOD] * 20 + [1.02 * PERIOD] + [PERIOD] * 20)
    rising = 1e-6 + np.concatenate(([0.0], np.cumsum(lengths)))
    assert measure.settled_time(rising) == pytest.approx(rising[21], rel=1e-12)


def test_never_settled():
    lengths = PERIOD * (1 + 0.03 * np.arange(12))
    rising = np.concatenate(([0.0], np.cumsum(lengths)))
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_time(rising)


# ---------------------------------------------------------------------------
# Trim search
# ---------------------------------------------------------------------------

class Table:
    """Frequency that falls with code, counting every call."""

    def __init__(self, values):
        self.values = np.asarray(values, dtype=float)
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.values[code]


def linear_table(at_zero, at_63):
    return Table(np.linspace(at_zero, at_63, 64))


def table_around(code, above, below):
    """Codes up to code lie above 4 MHz by `above`, the rest below by `below`
    plus 10 kHz for every further code."""
    values = [4.0e6 + above + 10e3 * (code - c) for c in range(code + 1)]
    values += [4.0e6 - below - 10e3 * (c - code - 1) for c in range(code + 1, 64)]
    return Table(values)


def test_upper_code_nearer():
    table = table_around(24, above=12e3, below=5e3)
    result = measure.bisect_trim(table)
    assert (result.code, result.in_range) == (25, True)
    assert result.freq == pytest.approx(4.0e6 - 5e3)


def test_lower_code_nearer():
    table = table_around(24, above=5e3, below=12e3)
    result = measure.bisect_trim(table)
    assert (result.code, result.in_range) == (24, True)
    assert result.freq == pytest.approx(4.0e6 + 5e3)


def test_tie_goes_to_lower_code():
    table = table_around(40, above=8e3, below=8e3)
    assert measure.bisect_trim(table).code == 40


def test_few_calls():
    for code in range(63):
        table = table_around(code, above=3e3, below=4e3)
        result = measure.bisect_trim(table)
        assert result.code == code
        assert len(table.codes) <= 7
        assert len(set(table.codes)) == len(table.codes)
        assert [c for c, _ in result.calls] == table.codes


def test_every_code_below_target():
    result = measure.bisect_trim(linear_table(3.9e6, 3.0e6))
    assert (result.code, result.in_range) == (0, False)
    assert result.freq == pytest.approx(3.9e6)


def test_every_code_above_target():
    result = measure.bisect_trim(linear_table(5.0e6, 4.1e6))
    assert (result.code, result.in_range) == (63, False)
    assert result.freq == pytest.approx(4.1e6)


def test_end_codes_in_range():
    low = measure.bisect_trim(linear_table(4.0e6, 3.0e6))
    high = measure.bisect_trim(linear_table(5.0e6, 4.0e6))
    assert (low.code, low.in_range) == (0, True)
    assert (high.code, high.in_range) == (63, True)


@pytest.mark.parametrize("above, below", [(12e3, 5e3), (5e3, 12e3)])
def test_half_step_of_bracket(above, below):
    result = measure.bisect_trim(table_around(24, above=above, below=below))
    assert [code for code, _ in result.bracket] == [24, 25]
    assert measure.half_step_pct(result) == pytest.approx(50 * 17e3 / 4.0e6)


def test_half_step_needs_a_bracket():
    result = measure.bisect_trim(linear_table(5.0e6, 4.1e6))
    with pytest.raises(measure.MeasureError):
        measure.half_step_pct(result)


# ---------------------------------------------------------------------------
# Range rule
# ---------------------------------------------------------------------------

def probes(*values):
    return lambda chosen: values[chosen]


@pytest.mark.parametrize("values, expected", [
    ((3.99e6, 3.5e6, 3.0e6), 0),
    ((4.0e6, 3.5e6, 3.0e6), 0),
    ((4.01e6, 3.99e6, 3.5e6), 1),
    ((4.5e6, 4.01e6, 3.7e6), 2),
    ((4.9e6, 4.6e6, 4.2e6), 2),
])
def test_range_moves_up_while_the_probe_runs_fast(values, expected):
    chosen, tried = measure.search_range(probes(*values), 4.0e6)
    assert chosen == expected
    assert tried == {k: values[k] for k in range(expected + 1)}


@pytest.mark.parametrize("values", [(0.0, 3.9e6, 3.8e6), (4.1e6, -4.1e6, 3.8e6), (4.1e6, 4.05e6, float("nan"))])
def test_range_search_refuses_a_bad_probe(values):
    with pytest.raises(MeasureError):
        measure.search_range(probes(*values))


# ---------------------------------------------------------------------------
# Charge of the off plates
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("charges", [
    {"power_up": 4.004e6, "switch_off": 3.996e6, "settled": 3.992e6},
    {"power_up": 3.992e6, "switch_off": 3.996e6, "settled": 4.004e6},
    {"power_up": 3.996e6, "switch_off": 4.004e6, "settled": 3.992e6},
])
def test_charge_error_adds_the_largest_move_to_the_half_step(charges):
    result = measure.bisect_trim(table_around(24, above=12e3, below=5e3))
    half = 50 * 17e3 / 4.0e6
    assert measure.charge_error_pct(result, charges) == pytest.approx(half + 100 * 12e3 / 4.0e6)


def test_charge_error_of_equal_charges_is_the_half_step():
    result = measure.bisect_trim(table_around(24, above=12e3, below=5e3))
    charges = {"power_up": 4.001e6, "switch_off": 4.001e6, "settled": 4.001e6}
    assert measure.charge_error_pct(result, charges) == pytest.approx(50 * 17e3 / 4.0e6)


@pytest.mark.parametrize("charges", [
    {"settled": 4.0e6},
    {"power_up": 4.0e6, "settled": float("nan")},
    {"power_up": 4.0e6, "settled": 0.0},
])
def test_charge_error_refuses_too_few_or_bad_clocks(charges):
    result = measure.bisect_trim(table_around(24, above=12e3, below=5e3))
    with pytest.raises(MeasureError):
        measure.charge_error_pct(result, charges)


def test_charge_error_needs_a_bracket():
    result = measure.bisect_trim(linear_table(5.0e6, 4.1e6))
    with pytest.raises(MeasureError):
        measure.charge_error_pct(result, {"power_up": 4.0e6, "settled": 4.1e6})


@pytest.mark.parametrize("before, after", [
    ({"b0": -0.080, "bc0": 0.100}, {"b0": -0.082, "bc0": 0.050}),
    ({"b0": -0.082, "bc0": 0.050}, {"b0": -0.080, "bc0": 0.100}),
])
def test_plates_moved_is_the_largest_change_either_way(before, after):
    assert measure.plates_moved(before, after) == pytest.approx(0.050)


@pytest.mark.parametrize("before, after", [
    ({}, {}),
    ({"b0": 0.0}, {"b1": 0.0}),
    ({"b0": 0.0}, {"b0": float("nan")}),
])
def test_plates_moved_refuses_unequal_or_bad_records(before, after):
    with pytest.raises(MeasureError):
        measure.plates_moved(before, after)


# ---------------------------------------------------------------------------
# Values printed in a log
# ---------------------------------------------------------------------------

def test_log_values_read_the_named_lines_only():
    log = "x: a = 1.5\nnoise\nx: b = -2E-03\ny: a = 9\nx: c = 4\n"
    assert measure.log_values(log, "x:", ["a", "b"]) == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("log, message", [
    ("x: a = 1\n", "lacks b"),
    ("x: a = 1\nx: b = 2\nx: a = 3\n", "twice"),
    ("x: a = 1\nx: b = 2.0.1\n", "not a number"),
    ("x: a = 1\nx: b = nan\n", "not finite"),
])
def test_log_values_refuse_missing_twice_garbled_or_infinite(log, message):
    with pytest.raises(MeasureError, match=message):
        measure.log_values(log, "x:", ["a", "b"])
