# ---------------------------------------------------------------------------
# test_spread.py           spread co-simulation measurements
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import spread  # noqa: E402

T_OFF = 250e-9


def record(amplitude=3, share=0.01, skew=1.0, off=8, sweeps=2, before=(), first=0.0, drift=()):
    """Edges and levels of a clock whose period grows by share a level:
    before, whole triangular sweeps (the first one's end periods longer by
    first, the last one's periods times skew), then off periods at the
    centre, the first of them longer by the fractions in drift."""
    sweep = list(spread.spectrum.triangle(amplitude))
    levels = list(before) + sweep * sweeps + [16] * off
    periods = np.array([T_OFF * (1 + share * (level - 16)) for level in levels])
    last = slice(len(before) + (sweeps - 1) * len(sweep), len(before) + sweeps * len(sweep))
    periods[last] *= skew
    periods[len(before) + amplitude - 1] += first
    start = len(before) + sweeps * len(sweep)
    periods[start:start + len(drift)] *= 1 + np.array(drift)
    edges = np.concatenate(([1e-6], 1e-6 + np.cumsum(periods)))
    return edges, np.array(levels)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_depths_of_a_linear_sweep():
    edges, levels = record()
    figures = spread.sweep_figures(edges, levels, 3)
    assert figures["freq_off_hz"] == pytest.approx(4e6, rel=1e-9)
    assert figures["depth_fast_pct"] == pytest.approx(100 * (1 / 0.97 - 1), rel=1e-6)
    assert figures["depth_slow_pct"] == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-6)
    assert figures["mean_error_pct"] == pytest.approx(0, abs=1e-9)


def test_twice_the_share_doubles_the_depth():
    one = spread.sweep_figures(*record(share=0.005), 3)
    two = spread.sweep_figures(*record(share=0.01), 3)
    assert two["depth_fast_pct"] == pytest.approx(100 * (1 / 0.97 - 1), rel=1e-6)
    assert one["depth_fast_pct"] == pytest.approx(100 * (1 / 0.985 - 1), rel=1e-6)


def test_slow_sweep_reads_a_low_mean():
    figures = spread.sweep_figures(*record(skew=1.001), 3)
    assert figures["mean_error_pct"] == pytest.approx(100 * (1 / 1.001 - 1), rel=1e-6)
    figures = spread.sweep_figures(*record(skew=0.999), 3)
    assert figures["mean_error_pct"] == pytest.approx(100 * (1 / 0.999 - 1), rel=1e-6)


def test_swapped_bank_reads_negative_depths():
    figures = spread.sweep_figures(*record(share=-0.01), 3)
    assert figures["depth_fast_pct"] < 0
    assert figures["depth_slow_pct"] < 0


def test_first_sweep_is_not_measured():
    edges, levels = record(first=10e-9)
    figures = spread.sweep_figures(edges, levels, 3)
    assert figures["depth_slow_pct"] == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-6)
    assert figures["mean_error_pct"] == pytest.approx(0, abs=1e-9)


def test_disturbed_first_sweep_is_passed_over():
    edges, levels = record()
    levels[3] = levels[4]
    figures = spread.sweep_figures(edges, levels, 3)
    assert figures["depth_fast_pct"] == pytest.approx(100 * (1 / 0.97 - 1), rel=1e-6)


def test_single_sweep_fails():
    edges, levels = record(sweeps=1)
    with pytest.raises(measure.MeasureError, match="no whole triangular sweep"):
        spread.sweep_figures(edges, levels, 3)


def test_short_off_run_fails():
    edges, levels = record(off=5)
    with pytest.raises(measure.MeasureError, match="no whole triangular sweep"):
        spread.sweep_figures(edges, levels, 3)


def test_levels_read_from_pins():
    time = np.linspace(0, 0.9e-6, 9001)
    clock = np.where((time % 250e-9) < 125e-9, 1.8, 0.0)
    code = np.where(time < 500e-9, 16, 17)
    pins = [np.where((code >> bit) & 1, 1.8, 0.0) for bit in range(5)]
    edges, levels = spread.period_levels(time, clock, pins, 1.8)
    assert len(edges) == 3
    assert edges[1] - edges[0] == pytest.approx(250e-9, rel=1e-3)
    assert levels.tolist() == [16, 17]


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_wrong_amplitude_fails():
    edges, levels = record(amplitude=3)
    with pytest.raises(measure.MeasureError, match="amplitude 4"):
        spread.sweep_figures(edges, levels, 4)


def test_no_sweep_fails():
    edges, levels = record(amplitude=3)
    levels = np.full_like(levels, 16)
    with pytest.raises(measure.MeasureError, match="no whole triangular sweep"):
        spread.sweep_figures(edges, levels, 3)


def test_edges_out_of_order_fail():
    edges, levels = record()
    edges[5], edges[6] = edges[6], edges[5]
    with pytest.raises(measure.MeasureError, match="not rising"):
        spread.sweep_figures(edges, levels, 3)


def test_mismatched_lengths_fail():
    edges, levels = record()
    with pytest.raises(measure.MeasureError, match="edges for"):
        spread.sweep_figures(edges[:-1], levels, 3)


def test_flat_clock_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        spread.period_levels(time, np.zeros_like(time), [np.zeros_like(time)] * 5, 1.8)


def test_settling_off_periods_are_passed_over():
    edges, levels = record(off=12, drift=(0.004, 0.002, 0.001))
    figures = spread.sweep_figures(edges, levels, 3, skip=3)
    assert figures["freq_off_hz"] == pytest.approx(4e6, rel=1e-9)
    assert figures["mean_error_pct"] == pytest.approx(0, abs=1e-9)
    unskipped = spread.sweep_figures(edges, levels, 3)
    assert unskipped["mean_error_pct"] == pytest.approx(100 * (1 + 0.007 / 6) - 100, rel=1e-6)


def test_off_run_shorter_than_skip_and_count_fails():
    edges, levels = record(off=8)
    with pytest.raises(measure.MeasureError):
        spread.sweep_figures(edges, levels, 3, skip=3)


def test_skip_covers_the_plates_settling():
    assert spread.skipped(0.21e-6) == 24
    assert spread.skipped(0.2e-6) == 25
    assert spread.skipped(0.5e-6) == 10
