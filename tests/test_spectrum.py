# ---------------------------------------------------------------------------
# test_spectrum.py           known-answer tests of the spread spectrum model
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spectrum                                     # noqa: E402

CASES = ROOT / "tests" / "cases" / "spectrum"

F_CLOCK = 4.0e6
F_FAR   = 4.1e6                                     # 11 RBW above at the fundamental
F_FAR25 = 4.2e6                                     # 42 RBW above at the 25th harmonic


def steady(frequency, cycles, duty=0.5):
    return spectrum.edge_times(np.full(cycles, 1 / frequency), duty)


def two_levels(first, first_cycles, second, second_cycles):
    periods = np.concatenate((np.full(first_cycles, 1 / first), np.full(second_cycles, 1 / second)))
    return spectrum.edge_times(periods, 0.5)


def line_at(rising, falling, frequency):
    freq, coefficient = spectrum.lines(rising, falling, frequency - 1e3, frequency + 1e3)
    index = int(np.argmin(np.abs(freq - frequency)))
    assert freq[index] == pytest.approx(frequency, rel=1e-12)
    return coefficient[index]


# ---------------------------------------------------------------------------
# Profile
# ---------------------------------------------------------------------------

def test_amplitude_table_and_ranges():
    assert spectrum.amplitude(0b00, 0) == 6
    assert spectrum.amplitude(0b00, 0x3F) == 8
    assert spectrum.amplitude(0b01, 0x10) == 9
    assert spectrum.amplitude(0b11, 0x20) == 11
    assert spectrum.amplitude(0b11, 0x30) == 12
    assert spectrum.amplitude(0b10, 0x30) == 10
    assert spectrum.amplitude(0b01, 0x0F) == 8


def test_dwell_from_sweep_or_fixed():
    assert spectrum.dwell(6) == 17
    assert spectrum.dwell(12) == 8
    assert spectrum.dwell(12, sweep=60) == 5
    assert spectrum.dwell(12, fixed=1) == 1


def test_triangle_of_two():
    assert spectrum.triangle(2).tolist() == [17, 18, 17, 16, 15, 14, 15, 16]


@pytest.mark.parametrize("amplitude", range(1, 16))
def test_triangle_steps_one_level_and_averages_the_centre(amplitude):
    sweep = spectrum.triangle(amplitude)
    assert len(sweep) == 4 * amplitude
    assert sweep.sum() == 16 * len(sweep)
    assert sweep[-1] == 16
    assert np.all(np.abs(np.diff(np.append(sweep, sweep[0]))) == 1)
    visits = {level: int(np.count_nonzero(sweep == level)) for level in range(16 - amplitude, 17 + amplitude)}
    assert visits.pop(16 + amplitude) == 1
    assert visits.pop(16 - amplitude) == 1
    assert set(visits.values()) == {2}
    assert sweep.max() == 16 + amplitude and sweep.min() == 16 - amplitude


def test_lfsr_states_match_the_listing():
    listing = (CASES / "lfsr_states.txt").read_text().splitlines()[1].split()
    assert spectrum.lfsr_states().tolist() == [int(state) for state in listing]


@pytest.mark.parametrize("amplitude", range(1, 16))
def test_pseudo_random_is_odd_and_averages_the_centre(amplitude):
    sweep = spectrum.pseudo_random(amplitude)
    offset = spectrum.lfsr_states() - 16
    assert len(sweep) == 31
    assert sweep.sum() == 16 * 31
    assert sweep[-1] == 16
    assert sorted(sweep - 16) == sorted(16 - sweep)
    assert (sweep - 16).tolist() == [int(math.copysign(round(amplitude * abs(d) / 15), d)) if d else 0
                                     for d in offset]
    assert sweep.max() == 16 + amplitude and sweep.min() == 16 - amplitude


def test_full_amplitude_levels_are_the_states():
    assert spectrum.pseudo_random(15).tolist() == spectrum.lfsr_states().tolist()


def test_cycle_levels_hold_and_repeat():
    levels = spectrum.cycle_levels(spectrum.triangle(1), 3, 2)
    assert levels.tolist() == [17] * 3 + [16] * 3 + [15] * 3 + [16] * 3 + [17] * 3 + [16] * 3 + [15] * 3 + [16] * 3


# ---------------------------------------------------------------------------
# Edges and lines
# ---------------------------------------------------------------------------

def test_edges_of_uneven_cycles():
    rising, falling = spectrum.edge_times([1.0, 2.0, 3.0], 0.25)
    assert rising.tolist() == [0.0, 1.0, 3.0, 6.0]
    assert falling.tolist() == [0.25, 1.5, 3.75]
    rising, falling = spectrum.edge_times([1.0, 2.0], [0.5, 0.1])
    assert falling.tolist() == [0.5, 1.2]


def test_edges_from_level_tables():
    periods = {15: 240e-9, 16: 250e-9, 17: 260e-9}
    rising, falling = spectrum.clock_edges([17, 15], periods, {15: 0.4, 17: 0.6})
    assert rising == pytest.approx([0, 260e-9, 500e-9], abs=1e-18)
    assert falling == pytest.approx([156e-9, 356e-9], abs=1e-18)
    table = spectrum.linear_periods(250e-9, 0.005)
    assert table[16] == 250e-9
    assert table[22] == pytest.approx(257.5e-9)
    assert table[10] == pytest.approx(242.5e-9)


def test_half_duty_lines():
    rising, falling = steady(F_CLOCK, 10)
    assert abs(line_at(rising, falling, F_CLOCK)) == pytest.approx(1 / math.pi, rel=1e-9)
    assert abs(line_at(rising, falling, 25 * F_CLOCK)) == pytest.approx(1 / (25 * math.pi), rel=1e-9)
    frequency, coefficient = spectrum.lines(rising, falling, 0.5 * F_CLOCK, 1.5 * F_CLOCK)
    assert frequency[np.argmax(np.abs(coefficient))] == pytest.approx(F_CLOCK, rel=1e-12)
    assert np.sum(np.abs(coefficient) > 1e-9) == 1


def test_forty_percent_duty_lines():
    rising, falling = steady(F_CLOCK, 4, duty=0.4)
    assert line_at(rising, falling, F_CLOCK) == pytest.approx((1 - np.exp(-0.8j * np.pi)) / (2j * np.pi),
                                                              rel=1e-9)
    assert abs(line_at(rising, falling, 2 * F_CLOCK)) == pytest.approx(math.sin(0.8 * math.pi) / (2 * math.pi),
                                                                       rel=1e-9)
    assert abs(line_at(rising, falling, 25 * F_CLOCK)) < 1e-12


def test_lines_match_the_direct_sum():
    generator = np.random.default_rng(7)
    periods = 250e-9 * (1 + 0.05 * generator.standard_normal(300))
    rising, falling = spectrum.edge_times(periods, generator.uniform(0.3, 0.7, 300))
    frequency, coefficient = spectrum.lines(rising, falling, 11.0e6, 13.0e6)
    length = rising[-1]
    number = np.rint(frequency * length)
    direct = np.array([np.sum(np.exp(-2j * np.pi * n * rising[:-1] / length)
                              - np.exp(-2j * np.pi * n * falling / length)) / (2j * np.pi * n) for n in number])
    assert number[0] == math.ceil(11.0e6 * length) and len(number) > 100
    assert np.max(np.abs(coefficient - direct)) < 1e-12


# ---------------------------------------------------------------------------
# Analyser
# ---------------------------------------------------------------------------

def test_lone_line_reading_and_filter_skirt():
    rising, falling = steady(F_CLOCK, 1)
    assert spectrum.peak_reading(rising, falling, F_CLOCK, 1, 9e3) == pytest.approx(2 / math.pi ** 2, rel=1e-9)
    tuned, reading = spectrum.reading_curve(rising, falling, F_CLOCK, 1, 9e3)
    top = 10 * math.log10(2 / math.pi ** 2)
    for offset, drop in ((0, 0.0), (4.5e3, 6.0206), (-4.5e3, 6.0206), (9e3, 24.0824)):
        index = int(np.argmin(np.abs(tuned - F_CLOCK - offset)))
        assert tuned[index] == pytest.approx(F_CLOCK + offset, abs=1e-3)
        assert reading[index] == pytest.approx(top - drop, abs=1e-3)


def test_two_levels_of_equal_time_read_three_db():
    off = steady(F_CLOCK, 1)
    spread = two_levels(F_CLOCK, 20000, F_FAR, 20500)
    assert spectrum.reduction_db(spread, off, F_CLOCK, 1, 9e3) == pytest.approx(3.01, abs=0.3)
    spread = two_levels(F_CLOCK, 2000, F_FAR25, 2100)
    assert spectrum.reduction_db(spread, off, F_CLOCK, 25, 120e3) == pytest.approx(3.01, abs=0.3)


@pytest.mark.parametrize("long_first", [True, False])
def test_unequal_times_read_the_longer_share(long_first):
    off = steady(F_CLOCK, 1)
    first, second = (30000, 10250) if long_first else (10000, 30750)
    spread = two_levels(F_CLOCK, first, F_FAR, second)
    longer = F_CLOCK if long_first else F_FAR
    share = max(first / F_CLOCK, second / F_FAR) / (first / F_CLOCK + second / F_FAR)
    assert share == pytest.approx(0.75, rel=1e-9)
    assert spectrum.reduction_db(spread, off, F_CLOCK, 1, 9e3) == pytest.approx(-10 * math.log10(share), abs=0.3)
    tuned, reading = spectrum.reading_curve(*spread, F_CLOCK, 1, 9e3)
    assert abs(tuned[np.argmax(reading)] - longer) < 1e3


def test_flat_table_reads_no_reduction():
    periods = np.full(32, 250e-9)
    spread = spectrum.clock_edges(spectrum.cycle_levels(spectrum.triangle(6), 17, 2), periods, 0.5)
    off = spectrum.clock_edges([16], periods, 0.5)
    assert spectrum.reduction_db(spread, off, F_CLOCK, 1, 9e3) == pytest.approx(0.0, abs=1e-9)
    assert spectrum.reduction_db(spread, off, F_CLOCK, 25, 120e3) == pytest.approx(0.0, abs=1e-9)


def test_realistic_case():
    periods = spectrum.linear_periods(250e-9, 0.005)
    results = spectrum.profile_reductions(periods, 0.5, 6, spectrum.dwell(6), 20)
    assert results["triangle"]["rate_hz"] == pytest.approx(1 / (4 * 6 * 17 * 250e-9), rel=1e-9)
    assert results["pseudo_random"]["rate_hz"] == pytest.approx(1 / (31 * 17 * 250e-9), rel=1e-9)
    for result in results.values():
        assert 6 < result["fundamental_db"] < result["harmonic_25_db"] < 20


def test_sweep_table_rows():
    periods = spectrum.linear_periods(250e-9, 0.005)
    rows = spectrum.sweep_table(periods, 0.5, 6, [60, 105], count=2)
    assert [(row["sweep"], row["dwell"], row["profile"]) for row in rows] == [
        (60, 10, "triangle"), (60, 10, "pseudo_random"), (105, 17, "triangle"), (105, 17, "pseudo_random")]
    assert "pseudo_random" in spectrum.format_table(rows)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

def test_error_is_a_value_error():
    assert issubclass(spectrum.SpectrumError, ValueError)


@pytest.mark.parametrize("periods, duty", [
    ([], 0.5),
    ([250e-9, float("nan")], 0.5),
    ([250e-9, float("inf")], 0.5),
    ([250e-9, -250e-9], 0.5),
    ([250e-9, 0.0], 0.5),
    ([250e-9], 0.0),
    ([250e-9], 1.0),
    ([250e-9], 1.2),
    ([250e-9], float("nan")),
    ([250e-9, 250e-9], [0.5, 1.0]),
])
def test_garbled_clock_fails(periods, duty):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.edge_times(periods, duty)


@pytest.mark.parametrize("rising, falling", [
    ([0.0, 2.0, 1.0], [0.5, 1.5]),
    ([0.0, 1.0, 2.0], [1.5, 1.8]),
    ([0.0, 1.0, 2.0], [0.5, 0.4]),
    ([0.0, 1.0], [0.5, 1.5]),
    ([0.0], []),
    ([0.0, float("nan"), 2.0], [0.5, 1.5]),
])
def test_garbled_edges_fail(rising, falling):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.lines(rising, falling, 0.5, 1.5)


@pytest.mark.parametrize("call", [
    lambda: spectrum.triangle(0),
    lambda: spectrum.triangle(16),
    lambda: spectrum.pseudo_random(0),
    lambda: spectrum.pseudo_random(16),
    lambda: spectrum.pseudo_random(6.0),
    lambda: spectrum.range_of(4),
    lambda: spectrum.range_of(-1),
    lambda: spectrum.range_of(True),
    lambda: spectrum.amplitude(0b01, 64),
    lambda: spectrum.amplitude(7, 0),
    lambda: spectrum.dwell(12, sweep=11),
    lambda: spectrum.dwell(0),
    lambda: spectrum.cycle_levels([], 1, 1),
    lambda: spectrum.cycle_levels([16], 0, 1),
    lambda: spectrum.level_values([18], {16: 250e-9, 17: 251e-9}),
    lambda: spectrum.level_values([16], np.full(31, 250e-9)),
])
def test_garbled_profile_fails(call):
    with pytest.raises(spectrum.SpectrumError):
        call()


@pytest.mark.parametrize("centre, harmonic, rbw", [
    (F_CLOCK, 1, 0.0),
    (F_CLOCK, 1, float("nan")),
    (F_CLOCK, 0, 9e3),
    (-F_CLOCK, 1, 9e3),
])
def test_garbled_analyser_settings_fail(centre, harmonic, rbw):
    rising, falling = steady(F_CLOCK, 1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak_reading(rising, falling, centre, harmonic, rbw)


def test_band_without_lines_fails():
    rising, falling = steady(F_CLOCK, 1)
    with pytest.raises(spectrum.SpectrumError, match="no line"):
        spectrum.lines(rising, falling, 1.1 * F_CLOCK, 1.9 * F_CLOCK)


# ---------------------------------------------------------------------------
# The model's table against the modulator's
# ---------------------------------------------------------------------------

def test_table_and_sweep_match_the_rtl():
    import re
    text = (Path(__file__).resolve().parent.parent / "rtl" / "spread.sv").read_text()
    block = re.search(r"localparam logic \[0:47\] AMPLITUDE = \{(.*?)\};", text, re.S)
    assert block, "the modulator's amplitude table was not found"
    values = [int(value) for value in re.findall(r"4'd(\d+)", block.group(1))]
    assert values == [level for row in spectrum.AMPLITUDE for level in row]
    sweep = re.search(r"parameter int SWEEP = (\d+)", text)
    assert sweep and int(sweep.group(1)) == spectrum.SWEEP
