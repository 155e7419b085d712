#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pairing.py               range and overlap at the six pairings
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pairing_run

ROOT = Path(__file__).resolve().parent.parent

PAIRINGS = [(process, passives) for process in ("tt", "ss", "ff") for passives in ("high", "low")]
TEMP     = 27
VDD      = 1.8

# figures that each deck must print once
FIGURES = {
    "overlap": ("freq_probe0_mhz", "freq_range1_code0_mhz", "overlap_01_pct",
                "freq_probe1_mhz", "freq_range2_code0_mhz", "overlap_12_pct", "overlap_pct"),
    "range":   ("freq_code0_mhz", "freq_code63_mhz", "margin_code0_pct", "margin_code63_pct"),
}

# bench figure and the deck figures whose least value it takes
WORST = {
    "margin_code0_pct":  ("range", ("margin_code0_pct",)),
    "margin_code63_pct": ("range", ("margin_code63_pct",)),
    "overlap_pct":       ("overlap", ("overlap_01_pct", "overlap_12_pct")),
}


class BenchError(Exception):
    pass


def label(pairing):
    return "_".join(pairing)


def spoken(pairing):
    process, passives = pairing
    return f"{process} with passives {passives}"


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def read_figures(log_text, names):
    """The named figures of a run's log. Each must be printed exactly once,
    as a finite number."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=(.*)$", log_text)
        if len(values) != 1:
            raise BenchError(f"{name} is printed {len(values)} times, expected once")
        try:
            value = float(values[0].strip())
        except ValueError:
            raise BenchError(f"{name} = {values[0].strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {values[0].strip()} is not finite")
        found[name] = value
    return found


# ---------------------------------------------------------------------------
# Worst pairing
# ---------------------------------------------------------------------------

def worst(table, names):
    """The least of the named figures over every pairing of table, a dict of
    pairing to figures, as (value, pairing, name)."""
    if not table:
        raise BenchError("no pairing to judge")
    candidates = []
    for pairing, figures in table.items():
        for name in names:
            if name not in figures:
                raise BenchError(f"{label(pairing)} has no figure {name}")
            candidates.append((figures[name], pairing, name))
    return min(candidates, key=lambda candidate: candidate[0])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def one(deck, pairing, netlist, folder):
    process, passives = pairing
    where = folder / deck / label(pairing)
    pairing_run.run(ROOT / "benches" / f"{deck}.sp", process, passives, passives, VDD, TEMP,
                    netlist=netlist, folder=where)
    return read_figures((where / "run.log").read_text(errors="replace"), FIGURES[deck])


def arguments(argv):
    parser = argparse.ArgumentParser(description="Range and overlap at the six pairings of "
                                                 "process and passives, 27 C and 1.8 V.")
    parser.add_argument("--jobs", type=int, default=12, help="ngspice runs at a time")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells with the drawn core extracted (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes 1 or more")
    return options


def main(argv=None):
    options = arguments(argv)
    try:
        netlist, folder = pairing_run.command_inputs("pairing", options.netlist, options.folder)
    except (pairing_run.PairingError, OSError) as problem:
        print(f"pairing: {problem}", file=sys.stderr)
        return 1

    # longer decks first, so that the last wave is short
    runs = [(deck, pairing) for deck in FIGURES for pairing in PAIRINGS]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {run: pool.submit(one, *run, netlist, folder) for run in runs}
    elapsed = time.monotonic() - start

    table = {deck: {} for deck in FIGURES}
    failures = []
    for (deck, pairing), future in futures.items():
        try:
            table[deck][pairing] = future.result()
        except (BenchError, pairing_run.PairingError, pairing_run.NetlistError, OSError) as problem:
            failures.append(f"{deck} at {spoken(pairing)}: {problem}")
    print(f"pairing: {len(runs)} runs, {options.jobs} at a time, in {elapsed:.0f} s", file=sys.stderr)
    if failures:
        for failure in failures:
            print(f"pairing: {failure}", file=sys.stderr)
        return 1

    # every pairing's figures, for the crossing tables
    for pairing in PAIRINGS:
        for deck in FIGURES:
            for name, value in table[deck][pairing].items():
                print(f"{label(pairing)}_{name} = {value:.6g}")

    try:
        found = {figure: worst(table[deck], names) for figure, (deck, names) in WORST.items()}
    except BenchError as problem:
        print(f"pairing: {problem}", file=sys.stderr)
        return 1
    for figure, (value, pairing, name) in found.items():
        which = f" ({name})" if name != figure else ""
        print(f"worst {figure}: {value:.4g} %{which} at {spoken(pairing)}", file=sys.stderr)
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
