#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# delay.py                 loop delay over temperature and supply
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import pairing_run
from pairing import label, spoken
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "delay.sp"

PAIRINGS    = [(process, passives) for process in ("sf", "fs") for passives in ("high", "low")]
SETTINGS    = {"code0": "delay_code0.txt", "code63": "delay_code63.txt"}
MIN_PERIODS = 8

# condition label, temperature (C) and supply (V)
CONDITIONS = {
    "m40c": (-40, 1.8),
    "27c":  (27,  1.8),
    "125c": (125, 1.8),
    "1v62": (27,  1.62),
    "1v98": (27,  1.98),
}
REFERENCE = "27c"

# judged figure and the conditions whose excursions from the reference it takes
JUDGED = {
    "delay_temp_ns":   ("m40c", "125c"),
    "delay_supply_ns": ("1v62", "1v98"),
}


class BenchError(Exception):
    pass


def spoken_condition(condition):
    temp, vdd = CONDITIONS[condition]
    return f"{temp} C and {vdd} V"


# ---------------------------------------------------------------------------
# Loop delay of one waveform
# ---------------------------------------------------------------------------

def crossings(time, values):
    """Times at which values rise above zero and fall back to zero or
    below, linearly interpolated, as (rising, falling)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    before = values[index]
    after = values[index + 1]
    at = time[index] + (0 - before) / (after - before) * (time[index + 1] - time[index])
    rising = above[index + 1]
    return at[rising], at[~rising]


def loop_delay(time, ramp, low, high, minimum=MIN_PERIODS):
    """Mean time of the ramp above VH plus mean time below VL, over the whole
    periods between rises of the ramp through VH. Returns the delay and the
    two mean times in seconds, and the number of periods."""
    ramp = np.asarray(ramp, dtype=float)
    high_rising, high_falling = crossings(time, ramp - np.asarray(high, dtype=float))
    low_rising, low_falling = crossings(time, ramp - np.asarray(low, dtype=float))
    if len(high_rising) == 0:
        raise MeasureError("the ramp never rises through VH")
    if len(low_falling) == 0:
        raise MeasureError("the ramp never falls through VL")
    count = len(high_rising) - 1
    if count < minimum:
        raise MeasureError(f"{count} whole periods, at least {minimum} are needed")

    above = []
    below = []
    for begin, end in zip(high_rising[:-1], high_rising[1:]):
        inside = [edges[(edges > begin) & (edges < end)]
                  for edges in (high_falling, low_falling, low_rising)]
        counts = [len(edges) for edges in inside]
        if counts != [1, 1, 1]:
            raise MeasureError(f"the period from {begin * 1e6:.4f} us crosses VH downward "
                               f"{counts[0]} times, VL downward {counts[1]} times and VL "
                               f"upward {counts[2]} times, expected once each")
        leave_high, enter_low, leave_low = (edges[0] for edges in inside)
        if not leave_high < enter_low < leave_low:
            raise MeasureError(f"the period from {begin * 1e6:.4f} us does not fall through VH "
                               f"before VL")
        above.append(leave_high - begin)
        below.append(leave_low - enter_low)

    mean_above = float(np.mean(above))
    mean_below = float(np.mean(below))
    delay = mean_above + mean_below
    if not math.isfinite(delay) or delay <= 0:
        raise MeasureError(f"loop delay {delay!r} is not a positive number")
    return delay, mean_above, mean_below, count


def file_delay(path, minimum=MIN_PERIODS):
    """Loop delay in ns from a wrdata file of v(ramp), v(vl) and v(vh)."""
    time, (ramp, low, high) = measure.read_wrdata(path, count=3)
    try:
        delay, _, _, _ = loop_delay(time, ramp, low, high, minimum)
    except MeasureError as problem:
        raise MeasureError(f"{path}: {problem}") from None
    return delay * 1e9


# ---------------------------------------------------------------------------
# Excursions and the worst
# ---------------------------------------------------------------------------

def excursions(table, conditions, reference=REFERENCE):
    """Every excursion of the named conditions from the reference, as
    (value, key, condition). table maps a key to {condition: delay}."""
    found = []
    for key, delays in table.items():
        for condition in (reference, *conditions):
            if condition not in delays:
                raise BenchError(f"{key} has no delay at {condition}")
            if not math.isfinite(delays[condition]):
                raise BenchError(f"{key} has a delay of {delays[condition]} at {condition}")
        for condition in conditions:
            found.append((delays[condition] - delays[reference], key, condition))
    return found


def worst(candidates):
    """The excursion of largest magnitude, with its sign."""
    if not candidates:
        raise BenchError("no excursion to judge")
    return max(candidates, key=lambda candidate: abs(candidate[0]))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def prefix(seed):
    return "" if seed is None else f"seed{seed}_"


def one(seed, pairing, condition, netlist, folder):
    process, passives = pairing
    temp, vdd = CONDITIONS[condition]
    where = folder / (prefix(seed) + label(pairing)) / condition
    for name in SETTINGS.values():
        (where / name).unlink(missing_ok=True)
    pairing_run.run(DECK, process, passives, passives, vdd, temp,
                    netlist=netlist, folder=where, seed=seed)
    return {setting: file_delay(where / name) for setting, name in SETTINGS.items()}


def pairing_argument(text):
    for pairing in PAIRINGS:
        if label(pairing) == text:
            return pairing
    raise argparse.ArgumentTypeError(
        f"{text!r} is none of {', '.join(label(pairing) for pairing in PAIRINGS)}")


def seed_argument(text):
    try:
        seed = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if seed < 1:
        raise argparse.ArgumentTypeError(f"a seed is 1 or more, not {seed}")
    return seed


def arguments(argv):
    parser = argparse.ArgumentParser(description="Loop delay of the whole circuit at the sf and "
                                                 "fs pairings, over temperature and supply.")
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at a time")
    parser.add_argument("--pairings", nargs="+", type=pairing_argument, default=PAIRINGS,
                        metavar="PAIRING", help="default: sf_high sf_low fs_high fs_low")
    parser.add_argument("--seeds", nargs="+", type=seed_argument, metavar="N",
                        help="mismatch samples, one die each (default: none)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells with the drawn core extracted (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes 1 or more")
    if len(set(options.pairings)) != len(options.pairings):
        parser.error("--pairings names a pairing twice")
    if options.seeds and len(set(options.seeds)) != len(options.seeds):
        parser.error("--seeds names a seed twice")
    return options


def main(argv=None):
    options = arguments(argv)
    try:
        netlist, folder = pairing_run.command_inputs("delay", options.netlist, options.folder)
    except (pairing_run.PairingError, OSError) as problem:
        print(f"delay: {problem}", file=sys.stderr)
        return 1

    seeds = options.seeds or [None]
    runs = [(seed, pairing, condition) for seed in seeds for pairing in options.pairings
            for condition in CONDITIONS]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {run: pool.submit(one, *run, netlist, folder) for run in runs}
    elapsed = time.monotonic() - start

    # delays by (seed, pairing, setting), then condition
    table = {}
    failures = []
    for (seed, pairing, condition), future in futures.items():
        try:
            delays = future.result()
        except (BenchError, MeasureError, pairing_run.PairingError, pairing_run.NetlistError,
                OSError) as problem:
            failures.append(f"{prefix(seed)}{label(pairing)} at {spoken_condition(condition)}: "
                            f"{problem}")
            continue
        for setting, delay in delays.items():
            table.setdefault((seed, pairing, setting), {})[condition] = delay
    print(f"delay: {len(runs)} runs, {options.jobs} at a time, in {elapsed:.0f} s", file=sys.stderr)
    if failures:
        for failure in failures:
            print(f"delay: {failure}", file=sys.stderr)
        return 1

    # every run's figure
    for seed in seeds:
        for pairing in options.pairings:
            for setting in SETTINGS:
                for condition in CONDITIONS:
                    value = table[(seed, pairing, setting)][condition]
                    print(f"{prefix(seed)}{label(pairing)}_{setting}_{condition}_loop_delay_ns "
                          f"= {value:.6g}")

    try:
        found = {figure: worst(excursions(table, conditions))
                 for figure, conditions in JUDGED.items()}
    except BenchError as problem:
        print(f"delay: {problem}", file=sys.stderr)
        return 1
    for figure, (value, (seed, pairing, setting), condition) in found.items():
        sample = "" if seed is None else f", seed {seed}"
        print(f"worst {figure}: {value:+.4f} ns at {spoken(pairing)}, {setting}{sample}, "
              f"{spoken_condition(condition)} against {spoken_condition(REFERENCE)}",
              file=sys.stderr)
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
