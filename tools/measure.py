# ---------------------------------------------------------------------------
# measure.py                 waveform measurements for the weyro benches
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------------------

def read_wrdata(path, count=None):
    """Return (time, signals) from `wrdata FILE v(a) v(b) ...`.

    ngspice writes a time column ahead of every signal, so a row holds
    t a t b ... . The files must be written without wr_singlescale and
    wr_vecnames.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: empty file")

    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise MeasureError(f"{path}: row {number} has {len(row)} columns, the first has {width}")
    if width < 2 or width % 2:
        raise MeasureError(f"{path}: {width} columns, expected time and value pairs")
    if count is not None and width != 2 * count:
        raise MeasureError(f"{path}: {width // 2} signals, expected {count}")

    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
    if len(time) < 2:
        raise MeasureError(f"{path}: a single sample")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(time) <= 0):
        step = int(np.argmax(np.diff(time) <= 0)) + 2
        raise MeasureError(f"{path}: time does not increase at row {step}")

    return time, [table[:, column] for column in range(1, width, 2)]


def log_values(log, prefix, names):
    """NAME = VALUE lines behind prefix in an ngspice log, {name: value} for
    each of names, each printed exactly once and finite."""
    found = {}
    for match in re.finditer(rf"^{re.escape(prefix)}\s+(\w+)\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE):
        name, text = match.groups()
        if name in found:
            raise MeasureError(f"{prefix} {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"{prefix} {name} = {text!r} is not a number") from None
        if not np.isfinite(found[name]):
            raise MeasureError(f"{prefix} {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{prefix} lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


# ---------------------------------------------------------------------------
# Edges, periods and frequency
# ---------------------------------------------------------------------------

def rising_edges(time, values, threshold):
    """Times at which values rise through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = values[:-1]
    after = values[1:]
    index = np.nonzero((before < threshold) & (after >= threshold))[0]
    share = (threshold - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def window_edges(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasureError(
            f"{len(inside)} rising edges between {start:.4g} s and {stop:.4g} s, at least 2 are needed")
    return inside


def periods(edges):
    return np.diff(np.asarray(edges, dtype=float))


def mean_frequency(edges):
    """Whole periods from the first edge to the last, over their length."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising edges, at least 2 are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequency(time, clock, threshold, start, stop):
    return mean_frequency(window_edges(rising_edges(time, clock, threshold), start, stop))


# ---------------------------------------------------------------------------
# Averages over whole periods
# ---------------------------------------------------------------------------

def mean_between(time, values, begin, end):
    """Time average of a piecewise-linear signal from begin to end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"interval {begin:.4g} s to {end:.4g} s lies outside the record")
    inner = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inner], [end]))
    v = np.concatenate(([np.interp(begin, time, values)], values[inner], [np.interp(end, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - begin))


def period_mean(time, values, clock, threshold, start, stop):
    """Mean of values (a supply current, say) over the clock's whole periods."""
    edges = window_edges(rising_edges(time, clock, threshold), start, stop)
    return mean_between(time, values, edges[0], edges[-1])


# ---------------------------------------------------------------------------
# Start-up settling
# ---------------------------------------------------------------------------

def supply_time(time, supply, tolerance=0.01):
    """First time the supply comes within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    final = supply[-1]
    band = tolerance * abs(final)
    near = np.nonzero(np.abs(supply - final) <= band)[0]
    first = int(near[0])
    if first == 0:
        return float(time[0])
    edge = final - band if supply[first - 1] < final else final + band
    share = (edge - supply[first - 1]) / (supply[first] - supply[first - 1])
    return float(time[first - 1] + share * (time[first] - time[first - 1]))


def settled_time(edges, tolerance=0.01, final_count=5):
    """Start of the first period after which every period is within
    tolerance of the final period (the mean of the last final_count)."""
    lengths = periods(edges)
    if len(lengths) < final_count:
        raise MeasureError(f"{len(lengths)} periods, at least {final_count} are needed")
    final = np.mean(lengths[-final_count:])
    outside = np.nonzero(np.abs(lengths - final) > tolerance * final)[0]
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if first > len(lengths) - final_count:
        raise MeasureError("the periods have not settled by the end of the record")
    return float(edges[first])


def settle_us(time, supply, clock, tolerance=0.01, final_count=5):
    """Settling time in us, counted from the later of the supply reaching its
    final value and the start of the settled periods, so never negative."""
    supply = np.asarray(supply, dtype=float)
    edges = rising_edges(time, clock, 0.5 * supply[-1])
    settled = settled_time(edges, tolerance, final_count)
    return max(0.0, settled - supply_time(time, supply, tolerance)) * 1e6


# ---------------------------------------------------------------------------
# Figures against a reference
# ---------------------------------------------------------------------------

def error_pct(value, reference):
    return 100.0 * (value - reference) / reference


# ---------------------------------------------------------------------------
# Trim search
# ---------------------------------------------------------------------------

RANGES = 3


def search_range(probe_freq: Callable[[int], float], target=4.0e6, ranges=RANGES):
    """The search's range rule: start in range 0 and move up one range while
    the oscillator at the probe code still runs above the target. A count
    equal to the target stays. Returns the range and the probe frequency of
    each range tried, {range: Hz}."""
    probes = {}
    chosen = 0
    while True:
        freq = probe_freq(chosen)
        if not np.isfinite(freq) or freq <= 0:
            raise MeasureError(f"probe frequency {freq!r} of range {chosen} is not a positive number")
        probes[chosen] = freq
        if freq <= target or chosen == ranges - 1:
            return chosen, probes
        chosen += 1


@dataclass
class TrimResult:
    code:     int
    freq:     float
    in_range: bool
    calls:    list = field(default_factory=list)
    bracket:  tuple = None


def bisect_trim(freq: Callable[[int], float], target=4.0e6, lowest=0, highest=63):
    """Bracket the target between neighbouring codes of a frequency that falls
    as the code rises, and keep the nearer code (ties go to the lower).

    Codes lowest - 1 and highest + 1 stand for frequencies above and below
    every target, so both ends are reached without calls of their own. An
    end code that does not bracket the target comes back with in_range False.
    """
    calls = []
    measured = {}

    def probe(code):
        if code not in measured:
            measured[code] = float(freq(code))
            calls.append((code, measured[code]))
        return measured[code]

    fast, slow = lowest - 1, highest + 1
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if probe(middle) >= target:
            fast = middle
        else:
            slow = middle

    if fast < lowest:
        return TrimResult(lowest, measured[lowest], False, calls)
    if slow > highest:
        return TrimResult(highest, measured[highest], measured[highest] == target, calls)

    bracket = ((fast, measured[fast]), (slow, measured[slow]))
    if abs(measured[slow] - target) < abs(measured[fast] - target):
        return TrimResult(slow, measured[slow], True, calls, bracket)
    return TrimResult(fast, measured[fast], True, calls, bracket)


def half_step_pct(result, target=4.0e6):
    """Half the gap between the two codes that bracket the target, against
    the target: the error of a die whose target lies midway between them."""
    if result.bracket is None:
        raise MeasureError("the target is not bracketed by two codes")
    (_, fast), (_, slow) = result.bracket
    return 50.0 * (fast - slow) / target


# ---------------------------------------------------------------------------
# Charge of the off units' floating plates
# ---------------------------------------------------------------------------

def charge_error_pct(result, freqs, target=4.0e6):
    """Trimmed error with the plates' charge counted: half the gap between
    the two codes that bracket the target, plus the largest move of the clock
    at the kept code between the plate charges in freqs ({charge: Hz}), both
    against the target. A die trimmed with one charge and run with another
    lies this far from the target at worst."""
    if len(freqs) < 2:
        raise MeasureError(f"{len(freqs)} plate charges, at least 2 are needed")
    values = np.array(list(freqs.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"a clock of {dict(freqs)!r} is not a positive number")
    return half_step_pct(result, target) + 100.0 * (values.max() - values.min()) / target


def plates_moved(before, after):
    """Largest change of any plate between two records ({plate: V}), in
    volts. Both records must hold the same plates."""
    if not before or set(before) != set(after):
        raise MeasureError(f"plate records differ: {sorted(before)} against {sorted(after)}")
    moves = [abs(after[name] - before[name]) for name in before]
    if not np.all(np.isfinite(moves)):
        raise MeasureError("a plate voltage is not finite")
    return float(max(moves))
