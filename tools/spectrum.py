#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spectrum.py                spread-spectrum profile and analyser reading
# ---------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

LEVELS = 32
CENTRE = 16
SWEEP  = 105                # cycles of a quarter triangle sweep
DWELL  = 0                  # 0 takes the dwell from SWEEP

# amplitude A by range (rows) and TRIM[5:4] (columns), as in the RTL's table
AMPLITUDE = (
    ( 6,  7,  7,  8),       # range 0, COARSE 00
    ( 8,  9,  9, 10),       # range 1, COARSE 01 and the invalid 10
    (10, 11, 11, 12),       # range 2, COARSE 11
)

RANGE_OF_COARSE = {0b00: 0, 0b01: 1, 0b10: 1, 0b11: 2}
COARSE_OF_RANGE = (0b00, 0b01, 0b11)

# analyser bands: (name, harmonic, resolution bandwidth in Hz)
BANDS = (
    ("fundamental", 1,  9e3),
    ("harmonic_25", 25, 120e3),
)

TUNING_STEP = 20            # tunings per resolution bandwidth
SKIRT       = 2.0           # tuning beyond the extreme lines, in RBW
REACH       = 2.5           # lines summed beyond the tunings, in RBW
EDGE_CHUNK  = 4096
TUNE_CHUNK  = 64
COUNT       = 20            # whole sweeps in a record


class SpectrumError(ValueError):
    pass


def whole_number(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise SpectrumError(f"{name} {value!r} is not a whole number from {low} to {high}")
    return int(value)


# ---------------------------------------------------------------------------
# Profile
# ---------------------------------------------------------------------------

def range_of(coarse):
    """Trim range of a thermometer COARSE[1:0] code."""
    whole_number(coarse, "COARSE", 0, 3)
    return RANGE_OF_COARSE[int(coarse)]


def amplitude(coarse, trim):
    """Spread amplitude A from the range and TRIM[5:4]."""
    trim = whole_number(trim, "TRIM", 0, 63)
    return AMPLITUDE[range_of(coarse)][trim >> 4]


def dwell(amplitude, sweep=SWEEP, fixed=DWELL):
    """Cycles that every level is held."""
    amplitude = whole_number(amplitude, "amplitude", 1, 15)
    fixed = whole_number(fixed, "DWELL", 0, 1 << 16)
    held = fixed if fixed else whole_number(sweep, "SWEEP", 1, 1 << 16) // amplitude
    if held < 1:
        raise SpectrumError(f"SWEEP {sweep} is shorter than the amplitude {amplitude}")
    return held


def amplitude_dwell(range_index, trim, sweep=SWEEP, fixed=DWELL):
    """Amplitude and dwell at one code of one range, the range counted from
    0 (fastest)."""
    range_index = whole_number(range_index, "range", 0, len(COARSE_OF_RANGE) - 1)
    level = amplitude(COARSE_OF_RANGE[range_index], trim)
    return level, dwell(level, sweep, fixed)


def triangle(amplitude):
    """Levels of one triangular sweep, from the one after the centre up
    first, down to centre - A and back up to the centre."""
    amplitude = whole_number(amplitude, "amplitude", 1, 15)
    up = np.arange(1, amplitude + 1)
    down = np.arange(amplitude - 1, -amplitude - 1, -1)
    back = np.arange(-amplitude + 1, 1)
    return CENTRE + np.concatenate((up, down, back))


def lfsr_next(state):
    """x^5 + x^3 + 1 Fibonacci LFSR, next = {s[3:0], s[4] ^ s[2]}."""
    return ((state << 1) & 0x1F) | (((state >> 4) ^ (state >> 2)) & 1)


def lfsr_states():
    """The 31 states of one sweep, from the one after 16 to 16."""
    states = [lfsr_next(CENTRE)]
    while states[-1] != CENTRE:
        states.append(lfsr_next(states[-1]))
    return np.array(states)


def pseudo_random(amplitude):
    """Levels of one pseudo-random sweep, 16 + round(A * (s - 16) / 15)
    with halves rounded away from zero."""
    amplitude = whole_number(amplitude, "amplitude", 1, 15)
    offset = lfsr_states() - CENTRE
    return CENTRE + np.sign(offset) * ((2 * amplitude * np.abs(offset) + 15) // 30)


PROFILES = {"triangle": triangle, "pseudo_random": pseudo_random}


def cycle_levels(sweep, held, count):
    """Level of every cycle over count whole sweeps, each level held for
    held cycles."""
    sweep = np.asarray(sweep)
    if sweep.ndim != 1 or len(sweep) == 0:
        raise SpectrumError("a sweep needs one or more levels")
    held = whole_number(held, "dwell", 1, 1 << 16)
    count = whole_number(count, "sweep count", 1, 1 << 16)
    return np.tile(np.repeat(sweep, held), count)


# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

def level_values(levels, table):
    """Value of table at every level. The table is one number for all
    levels, a dict by level, or a sequence of 32 values."""
    levels = np.asarray(levels)
    if np.ndim(table) == 0 and not isinstance(table, dict):
        return np.full(levels.shape, float(table))
    if isinstance(table, dict):
        missing = sorted(set(levels.tolist()) - set(table))
        if missing:
            raise SpectrumError(f"the table has no value at level {missing[0]}")
        return np.array([float(table[level]) for level in levels.tolist()])
    table = np.asarray(table, dtype=float)
    if table.shape != (LEVELS,):
        raise SpectrumError(f"a table by level needs {LEVELS} values, not {table.size}")
    if np.any((levels < 0) | (levels >= LEVELS)):
        raise SpectrumError(f"a level lies outside 0 to {LEVELS - 1}")
    return table[levels]


def edge_times(periods, duty):
    """Rising and falling edges of a clock whose k-th cycle lasts periods[k]
    and is high for duty * periods[k] at its start. The rising edges end with
    the one that closes the record, so the record runs from rising[0] to
    rising[-1]."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or len(periods) == 0:
        raise SpectrumError("the clock needs one or more periods")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise SpectrumError("a period is not a positive number")
    duty = np.broadcast_to(np.asarray(duty, dtype=float), periods.shape)
    if not np.all((duty > 0) & (duty < 1)):
        raise SpectrumError("a duty cycle lies outside (0, 1)")

    rising = np.concatenate(([0.0], np.cumsum(periods)))
    return rising, rising[:-1] + duty * periods


def clock_edges(levels, periods, duty):
    """Edges of the clock that runs the given level on every cycle, from
    tables of period and duty cycle by level."""
    return edge_times(level_values(levels, periods), level_values(levels, duty))


def linear_periods(centre_period, step):
    """Period of every level, growing by step (a share of the centre's
    period) a level."""
    return centre_period * (1 + step * (np.arange(LEVELS) - CENTRE))


# ---------------------------------------------------------------------------
# Line spectrum
# ---------------------------------------------------------------------------

def check_edges(rising, falling):
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.ndim != 1 or falling.ndim != 1 or len(falling) == 0:
        raise SpectrumError("the record needs one or more whole cycles")
    if len(rising) != len(falling) + 1:
        raise SpectrumError(f"{len(rising)} rising edges for {len(falling)} falling ones, "
                            f"expected one more rising edge to close the record")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise SpectrumError("an edge time is not finite")
    if np.any(falling <= rising[:-1]) or np.any(rising[1:] <= falling):
        raise SpectrumError("the edges do not alternate rise, fall, rise in time")
    return rising, falling


def lines(rising, falling, low, high):
    """Lines n/T of the periodic record from low to high Hz and their complex
    coefficients, c_n = (1/T) * sum over the high intervals of the integral
    of exp(-j 2 pi n t / T)."""
    rising, falling = check_edges(rising, falling)
    length = rising[-1] - rising[0]
    first = max(1, math.ceil(low * length))
    last = math.floor(high * length)
    if last < first:
        raise SpectrumError(f"no line of the record lies between {low:.6g} Hz and {high:.6g} Hz")
    count = last - first + 1
    number = np.arange(first, last + 1)

    # each interval adds (exp(-j w r) - exp(-j w f)) / (j w)
    share = np.concatenate((rising[:-1], falling)) - rising[0]
    share /= length
    sign = np.concatenate((np.ones(len(falling)), -np.ones(len(falling))))

    # One exponential per line and edge costs too much at the 25th harmonic.
    # Each line number is split as n = first + a + rows * b, so the phasors
    # factor into two small tables and the sum becomes a matrix product.
    rows = math.isqrt(count - 1) + 1
    columns = -(-count // rows)
    fine = np.arange(rows)
    coarse = first + rows * np.arange(columns)
    total = np.zeros((rows, columns), dtype=complex)
    for start in range(0, len(share), EDGE_CHUNK):
        part = share[start:start + EDGE_CHUNK]
        near = np.exp(-2j * np.pi * (np.outer(fine, part) % 1.0))
        far = np.exp(-2j * np.pi * (np.outer(coarse, part) % 1.0)) * sign[start:start + EDGE_CHUNK]
        total += near @ far.T
    sums = total.T.reshape(-1)[:count]

    return number / length, sums / (2j * np.pi * number)


# ---------------------------------------------------------------------------
# Analyser
# ---------------------------------------------------------------------------

def check_band(centre, harmonic, rbw):
    if not (np.isfinite(centre) and centre > 0):
        raise SpectrumError(f"centre frequency {centre!r} is not a positive number")
    whole_number(harmonic, "harmonic", 1, 1 << 20)
    if not (np.isfinite(rbw) and rbw > 0):
        raise SpectrumError(f"resolution bandwidth {rbw!r} is not a positive number")


def response(offset, rbw):
    """Power response of the resolution filter, a Gaussian whose voltage
    response falls 6 dB (to one half) at +-rbw/2."""
    return np.exp(-math.log(4.0) * (2.0 * np.asarray(offset) / rbw) ** 2)


def tunings(rising, centre, harmonic, rbw):
    """Analyser tunings in steps of rbw/20 on a grid through the harmonic
    of the centre frequency, across the record's band."""
    cycles = np.diff(np.asarray(rising, dtype=float))
    low = harmonic / cycles.max() - SKIRT * rbw
    high = harmonic / cycles.min() + SKIRT * rbw
    step = rbw / TUNING_STEP
    anchor = harmonic * centre
    return anchor + step * np.arange(math.ceil((low - anchor) / step), math.floor((high - anchor) / step) + 1)


def readings(rising, falling, centre, harmonic, rbw):
    """Analyser reading at every tuning, in mean-square volts of a 0/1 V
    clock."""
    check_band(centre, harmonic, rbw)
    rising, falling = check_edges(rising, falling)
    tuned = tunings(rising, centre, harmonic, rbw)
    frequency, coefficient = lines(rising, falling, tuned[0] - REACH * rbw, tuned[-1] + REACH * rbw)
    power = 2 * np.abs(coefficient) ** 2

    # Average-power (RMS) detector: the reading is the line powers summed
    # through the filter's power response. A peak or quasi-peak detector
    # follows the envelope of the swept line and reads differently.
    reading = np.empty(len(tuned))
    for start in range(0, len(tuned), TUNE_CHUNK):
        part = tuned[start:start + TUNE_CHUNK]
        near = slice(*np.searchsorted(frequency, [part[0] - REACH * rbw, part[-1] + REACH * rbw]))
        reading[start:start + TUNE_CHUNK] = response(part[:, None] - frequency[None, near], rbw) @ power[near]
    return tuned, reading


def peak_reading(rising, falling, centre, harmonic, rbw):
    return float(np.max(readings(rising, falling, centre, harmonic, rbw)[1]))


def reading_curve(rising, falling, centre, harmonic, rbw):
    """(tuning in Hz, reading in dB of mean-square volts) for a plot."""
    tuned, reading = readings(rising, falling, centre, harmonic, rbw)
    with np.errstate(divide="ignore"):
        return tuned, 10 * np.log10(reading)


def reduction_db(spread, off, centre, harmonic, rbw):
    """Peak reduction of the spread clock against the mode-off clock, both
    given as (rising, falling)."""
    return 10 * math.log10(peak_reading(*off, centre, harmonic, rbw)
                           / peak_reading(*spread, centre, harmonic, rbw))


# ---------------------------------------------------------------------------
# Choice of SWEEP
# ---------------------------------------------------------------------------

def profile_reductions(periods, duty, amplitude, held, count=COUNT):
    """Reduction in every band and modulation rate of each profile, from
    tables of period and duty cycle by level."""
    centre = 1.0 / level_values([CENTRE], periods)[0]
    off = clock_edges([CENTRE], periods, duty)
    results = {}
    for name, profile in PROFILES.items():
        rising, falling = clock_edges(cycle_levels(profile(amplitude), held, count), periods, duty)
        result = {"rate_hz": count / (rising[-1] - rising[0])}
        for band, harmonic, rbw in BANDS:
            result[f"{band}_db"] = reduction_db((rising, falling), off, centre, harmonic, rbw)
        results[name] = result
    return results


def sweep_table(periods, duty, amplitude, sweeps, count=COUNT):
    """One row for each SWEEP value and profile: the dwell, the modulation
    rate and the reduction in every band."""
    rows = []
    for sweep in sweeps:
        held = dwell(amplitude, sweep)
        for name, result in profile_reductions(periods, duty, amplitude, held, count).items():
            rows.append({"sweep": sweep, "dwell": held, "profile": name, **result})
    return rows


def format_table(rows):
    bands = [f"{band}_db" for band, _, _ in BANDS]
    text = [f"{'SWEEP':>5}  {'D':>3}  {'profile':<13}  {'rate_khz':>8}  "
            + "  ".join(f"{band:>14}" for band in bands)]
    for row in rows:
        text.append(f"{row['sweep']:>5}  {row['dwell']:>3}  {row['profile']:<13}  {row['rate_hz'] / 1e3:>8.2f}  "
                     + "  ".join(f"{row[band]:>14.2f}" for band in bands))
    return "\n".join(text)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Peak reduction of both spread profiles for a list of "
                                                 "SWEEP values, with a period linear in the level.")
    parser.add_argument("--amplitude", type=int, default=6)
    parser.add_argument("--step", type=float, default=0.5, help="period step a level, in %% (default 0.5)")
    parser.add_argument("--period", type=float, default=250e-9, help="centre period in s")
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--sweeps", nargs="+", type=int, default=[SWEEP], metavar="SWEEP")
    parser.add_argument("--count", type=int, default=COUNT, help="whole sweeps in the record")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        rows = sweep_table(linear_periods(options.period, options.step / 100), options.duty,
                           options.amplitude, options.sweeps, options.count)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(format_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
