#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py             block benches at the crossings of the corners
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import heads
import pairing_run
import trimmed
from netlist import NetlistError, kit_file

# process, passives, temperature, supply
CROSSINGS = [
    ("ss", "nom",  -40, 1.62),
    ("ff", "nom",  125, 1.62),
    ("ss", "low",   27, 1.80),
    ("ff", "high",  27, 1.80),
    ("ss", "low",  -40, 1.62),
    ("ff", "high", 125, 1.62),
]
BLOCK_BENCHES = ("bias_op", "loop", "cmp_delay", "trip", "osc")

PROCESSES       = ("tt", "ss", "ff", "sf", "fs")
PAIRINGS        = [(process, passives) for process in PROCESSES for passives in ("high", "low")]
PAIRING_BENCHES = ("range", "overlap")
DELAY_BENCH     = "cmp_delay"
DELAY_TEMPS     = (-40, 27, 125)
TEMP            = trimmed.TRIM_TEMP
VDD             = trimmed.TRIM_VDD

TRIMMED  = "trimmed"
MISMATCH = "trimmed_mismatch"
HEADS    = "heads"
LOOP     = "delay_mismatch"
BENCHES  = (TRIMMED, MISMATCH, HEADS, LOOP, *PAIRING_BENCHES, *BLOCK_BENCHES)

# tt, the pairings that the review named for drift (fs_high) and supply (sf_low),
# and the worst drift (sf_high) and supply (ss_high) of the ten pairings
MISMATCH_PAIRINGS = ("tt_nom", "fs_high", "sf_low", "sf_high", "ss_high")
SAMPLES           = 8
HEADS_PAIRING     = "sf_high"
LOOP_PAIRING      = "sf_high"

# own goals and rows that the trimmed runs are held to
DRIFT_GOAL   = 2.25
DRIFT_LIMIT  = 3.0
SUPPLY_LIMIT = 1.0
PLATE_LIMIT  = 0.5
LOOP_LIMITS  = {"delay_temp_ns": 1.0, "delay_supply_ns": 0.5}

# Rough length of one run in microseconds of the whole circuit, used only to
# start the longest runs first. A trimmed bench is about sixteen 10 us runs,
# and three 26 us runs at half the step from the off plates' charges.
LENGTH = {TRIMMED: 320, MISMATCH: 160, HEADS: 160, LOOP: 100, "overlap": 56, "range": 28, "trip": 20,
          "osc": 12, "cmp_delay": 6, "bias_op": 2, "loop": 1}


class CrossingError(Exception):
    pass


class Run(NamedTuple):
    bench: str
    process: str
    passives: str
    temp: float
    vdd: float
    seed: int | None = None
    variant: str | None = None


# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------

def pairing_label(process, passives):
    return f"{process}_{passives}"


def pairing_of(label):
    process, _, passives = label.partition("_")
    if process not in PROCESSES or passives not in pairing_run.PASSIVES:
        raise CrossingError(f"unknown pairing '{label}'")
    return process, passives


def crossing_label(process, passives, temp, vdd):
    return f"{process}_{passives}_{heads.temperature_label(temp)}_{vdd:g}v"


def name_of(run):
    prefix = run.bench if run.variant is None else f"{run.bench} {run.variant}"
    name = f"{prefix} {run.process} res/cap {run.passives} {run.temp:g} C {run.vdd:g} V"
    return name if run.seed is None else f"{name} seed {run.seed}"


def folder_of(run):
    folder = pairing_run.ROOT / "build" / "crossings" / run.bench
    if run.bench == LOOP:
        return folder / f"{pairing_label(run.process, run.passives)}_seed{run.seed}"
    if run.bench == HEADS:
        return folder / pairing_label(run.process, run.passives) / run.variant
    if run.bench in (TRIMMED, MISMATCH):
        name = pairing_label(run.process, run.passives)
    else:
        name = crossing_label(run.process, run.passives, run.temp, run.vdd)
    return folder / (name if run.seed is None else f"{name}_seed{run.seed}")


# ---------------------------------------------------------------------------
# Run list
# ---------------------------------------------------------------------------

def runs(benches=BENCHES, pairings=None, crossings=None, mismatch=MISMATCH_PAIRINGS,
         samples=SAMPLES, heads_pairing=HEADS_PAIRING, loop_pairing=LOOP_PAIRING):
    """Every run of the chosen benches, longest first. pairings and
    crossings take labels and default to all; a run that two lists name is
    kept once."""
    chosen = [pairing for pairing in PAIRINGS if pairings is None or pairing_label(*pairing) in pairings]
    corners = [corner for corner in CROSSINGS if crossings is None or crossing_label(*corner) in crossings]

    found = []
    if TRIMMED in benches:
        found += [Run(TRIMMED, *pairing, TEMP, VDD) for pairing in chosen]
    if MISMATCH in benches:
        found += [Run(MISMATCH, *pairing_of(label), TEMP, VDD, seed=seed)
                  for label in mismatch for seed in range(1, samples + 1)]
    if HEADS in benches:
        found += [Run(HEADS, *pairing_of(heads_pairing), TEMP, VDD, variant=variant)
                  for variant in heads.VARIANTS]
    if LOOP in benches:
        found += [Run(LOOP, *pairing_of(loop_pairing), TEMP, VDD, seed=seed)
                  for seed in range(1, samples + 1)]
    found += [Run(bench, *corner) for corner in corners for bench in BLOCK_BENCHES if bench in benches]
    if DELAY_BENCH in benches:
        found += [Run(DELAY_BENCH, *pairing, temp, VDD) for pairing in chosen for temp in DELAY_TEMPS]
    found += [Run(bench, *pairing, TEMP, VDD) for pairing in chosen
              for bench in PAIRING_BENCHES if bench in benches]

    unique = list(dict.fromkeys(found))
    return sorted(unique, key=lambda run: -LENGTH[run.bench])


# ---------------------------------------------------------------------------
# Trimmed bench lines
# ---------------------------------------------------------------------------

def trimmed_line(found, plates=1):
    """Every figure of one trimmed bench on one line; plates is 1 where the
    bench ran from the off plates' charges, 0 where it left them out."""
    figures = pairing_run.trimmed_figures(found)
    frequency = [value for name, value in found if name == "freq_mhz"]
    if len(frequency) != 1:
        raise CrossingError(f"the trimmed bench printed freq_mhz {len(frequency)} times, expected 1")
    probes = "".join(f"{name}={value:.5f}, " for name, value in found if name.startswith("probe"))
    drift = ", ".join(f"{value:+.3f} at {temp:g} C" for temp, value in figures["drift_pct"].items())
    supply = ", ".join(f"{value:+.3f} at {vdd:g} V" for vdd, value in figures["supply_dev_pct"].items())
    plate = [value for name, value in found if name == "plate_error_pct"]
    if len(plate) != plates:
        raise CrossingError(f"the trimmed bench printed plate_error_pct {len(plate)} times, expected {plates}")
    plate_part = "".join(f"plate_error_pct={value:.4f}, " for value in plate)
    return (f"range {figures['coarse']} code {figures['code']}, {probes}"
            f"freq_mhz={frequency[0]:.5f}, "
            f"freq_error_pct={figures['freq_error_pct']:+.4f}, "
            f"half_step_pct={figures['half_step_pct']:.4f}, "
            f"{plate_part}drift_pct {drift}, supply_dev_pct {supply}")


def heads_line(variant, found):
    figures = pairing_run.trimmed_figures(found)
    drift = ", ".join(f"{name}={value:+.4f}" for name, value in
                      heads.drift_figures(variant, figures["drift_pct"]))
    return f"{trimmed_line(found)}, {drift}"


def product_netlist():
    _, pattern, drawn = pairing_run.library_cells()
    return pairing_run.cell_text(pairing_run.bench_cells(TRIMMED), pattern, drawn)


# ---------------------------------------------------------------------------
# Loop delay of one mismatch sample
# ---------------------------------------------------------------------------

LOOP_FIGURE = re.compile(r"(?m)^(delay_temp_ns|delay_supply_ns) = (\S+)$")


def loop_line(output):
    """The two judged figures of one delay bench run, each printed once."""
    found = {}
    for name, value in LOOP_FIGURE.findall(output):
        if name in found:
            raise CrossingError(f"the delay bench printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise CrossingError(f"the delay bench printed {name} = {value!r}") from None
    missing = [name for name in LOOP_LIMITS if name not in found]
    if missing:
        raise CrossingError(f"the delay bench printed no {', '.join(missing)}")
    return ", ".join(f"{name}={found[name]:+.4f}" for name in LOOP_LIMITS)


def one_loop(run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(product_netlist())
    command = [sys.executable, str(pairing_run.ROOT / "tools" / "delay.py"), "--jobs", "1",
               "--pairings", pairing_label(run.process, run.passives), "--seeds", str(run.seed),
               "--netlist", str(netlist), "--folder", str(folder)]
    result = subprocess.run(command, cwd=pairing_run.ROOT, capture_output=True, text=True, timeout=7200)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or [f"exit status {result.returncode}"])[-1]
        raise CrossingError(f"the delay bench failed in {folder}: {last}")
    return loop_line(result.stdout)


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

def one(run):
    folder = folder_of(run)
    if run.bench == LOOP:
        return one_loop(run, folder)
    if run.bench in (TRIMMED, MISMATCH):
        # the mismatch samples leave out the plates' charge runs, which more
        # than double a trimmed bench; the plates settle at a level that
        # rests on no matched pair
        plates = run.bench == TRIMMED
        found = pairing_run.run_trimmed(run.process, run.passives, run.passives, run.vdd, run.temp,
                                        folder, product_netlist(), seed=run.seed, plates=plates)
        return trimmed_line(found, int(plates))
    if run.bench == HEADS:
        kit_text = kit_file(heads.KIT_RESISTORS).read_text()
        netlist, _, _ = heads.variant_netlist(product_netlist(), run.variant, kit_text)
        found = pairing_run.run_trimmed(run.process, run.passives, run.passives, run.vdd, run.temp,
                                        folder, netlist, plates=False)
        return heads_line(run.variant, found)
    found = pairing_run.run(pairing_run.ROOT / "benches" / f"{run.bench}.sp", run.process, run.passives,
                            run.passives, run.vdd, run.temp, folder=folder, seed=run.seed)
    if not found:
        raise CrossingError("the deck printed no figures")
    return ", ".join(f"{key}={value:.5g}" for key, value in found)


def timed(run):
    start = time.monotonic()
    try:
        line, problem = one(run), None
    except (CrossingError, heads.HeadsError, pairing_run.PairingError, NetlistError, OSError) as error:
        line, problem = None, str(error)
    except Exception as error:
        # A crash in one run must not lose the finished ones, so it fails that run alone.
        line, problem = None, f"{type(error).__name__}: {error}"
    print(f"{name_of(run)}: {'failed' if problem else 'done'} in {time.monotonic() - start:.0f} s",
          file=sys.stderr, flush=True)
    return line, problem


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def arguments(argv):
    pairing_names = [pairing_label(*pairing) for pairing in PAIRINGS]
    every_pairing = [pairing_label(process, passives)
                     for process in PROCESSES for passives in pairing_run.PASSIVES]
    parser = argparse.ArgumentParser(
        description="Run the block benches at the corner crossings, cmp_delay at the ten pairings of "
                    "process and passives at -40, 27 and 125 C, the range, overlap and trimmed benches "
                    "at the ten pairings, mismatch samples of the trimmed bench, and the three head "
                    "variants of the trimmed bench at one pairing. Every run is one line on stdout, a "
                    "failed run a FAILED line and a non-zero exit.",
        epilog="--only trimmed_mismatch runs the mismatch samples alone, --only heads the head "
               "variants alone, and --only delay_mismatch the loop delay bench's mismatch samples. "
               "Goal lines after the runs hold the nominal trimmed drift at the pairings to 2.25 %, "
               "and the mismatch samples to the drift, supply and loop delay limits.")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time (default: 4)")
    parser.add_argument("--only", nargs="+", choices=BENCHES, default=BENCHES, metavar="BENCH",
                        help=f"these benches, of {', '.join(BENCHES)} (default: all)")
    parser.add_argument("--pairings", nargs="+", choices=pairing_names, metavar="PAIRING",
                        help="these pairings of the trimmed, range, overlap and cmp_delay runs, "
                             "of tt_high, tt_low, ss_high, ... fs_low (default: all ten)")
    parser.add_argument("--crossings", nargs="*", choices=[crossing_label(*corner) for corner in CROSSINGS],
                        metavar="CROSSING",
                        help="these crossings of the block benches, of "
                             f"{', '.join(crossing_label(*corner) for corner in CROSSINGS)} "
                             "(default: all six, none when given without names)")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"mismatch samples, seeds 1 to N, at each mismatch pairing (default: {SAMPLES})")
    parser.add_argument("--mismatch", nargs="+", choices=every_pairing, default=list(MISMATCH_PAIRINGS),
                        metavar="PAIRING",
                        help="pairings of the mismatch samples, passives nom, high or low "
                             f"(default: {' '.join(MISMATCH_PAIRINGS)})")
    parser.add_argument("--heads", choices=every_pairing, default=HEADS_PAIRING, metavar="PAIRING",
                        help=f"pairing of the three head variants (default: {HEADS_PAIRING})")
    parser.add_argument("--loop", choices=pairing_names, default=LOOP_PAIRING, metavar="PAIRING",
                        help="pairing of the loop delay's mismatch samples, passives high or low "
                             f"(default: {LOOP_PAIRING})")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes 1 or more")
    if options.samples < 1:
        parser.error("--samples takes 1 or more")
    return options


# ---------------------------------------------------------------------------
# Goals over the trimmed and delay runs
# ---------------------------------------------------------------------------

DRIFT  = re.compile(r"drift_pct ((?:[-+]\d+\.\d+ at -?\d+ C(?:, )?)+)")
SUPPLY = re.compile(r"supply_dev_pct ((?:[-+]\d+\.\d+ at \d+\.?\d* V(?:, )?)+)")
VALUE  = re.compile(r"([-+]\d+\.\d+) at (-?\d+\.?\d*) [CV]")


def worst_of(line, pattern, what):
    """The value of largest magnitude in a trimmed line's drift or supply
    list, with the temperature or supply where it lies."""
    match = pattern.search(line)
    if not match:
        raise CrossingError(f"no {what} list in '{line}'")
    values = [(float(value), where) for value, where in VALUE.findall(match.group(1))]
    return max(values, key=lambda item: abs(item[0]))


PLATE = re.compile(r"plate_error_pct=(\d+\.\d+)(,|$)")


def plate_of(line):
    """The trimmed error with the off plates' charge of a trimmed line."""
    match = PLATE.search(line)
    if not match:
        raise CrossingError(f"no plate_error_pct in '{line}'")
    return float(match.group(1))


def goal_lines(chosen, results):
    """One line for each goal that the finished runs bear on: the drift of
    the nominal die at every pairing within the drift goal, the drift and
    supply of every mismatch sample within the specification's limits, the
    loop delay of every mismatch sample within its own rows, and the trimmed
    error with the off plates' charge of the nominal die at every pairing
    within the own row trim_plate_charge."""
    checks = {"drift of the nominal die within +-2.25 % (own goal)": [],
              "drift of every mismatch sample within +-3 %": [],
              "supply movement of every mismatch sample within +-1 %": [],
              "loop delay of every mismatch sample within +-1 ns over temperature": [],
              "loop delay of every mismatch sample within +-0.5 ns over supply": [],
              "trimmed error with the plates' charge of the nominal die within 0.5 % (own row)": []}
    names = list(checks)
    for run, (line, problem) in zip(chosen, results):
        if problem:
            continue
        where = name_of(run)
        if run.bench == TRIMMED:
            checks[names[5]].append((plate_of(line), PLATE_LIMIT, where))
            value, temp = worst_of(line, DRIFT, "drift")
            checks[names[0]].append((value, DRIFT_GOAL, f"{where}, {temp} C"))
        elif run.bench == MISMATCH:
            value, temp = worst_of(line, DRIFT, "drift")
            checks[names[1]].append((value, DRIFT_LIMIT, f"{where}, {temp} C"))
            value, vdd = worst_of(line, SUPPLY, "supply")
            checks[names[2]].append((value, SUPPLY_LIMIT, f"{where}, {vdd} V"))
        elif run.bench == LOOP:
            for index, (name, limit) in enumerate(LOOP_LIMITS.items()):
                value = float(re.search(rf"{name}=(\S+?)(,|$)", line).group(1))
                checks[names[3 + index]].append((value, limit, where))
    lines = []
    for name, values in checks.items():
        if not values:
            continue
        value, limit, where = max(values, key=lambda item: abs(item[0]))
        misses = sum(abs(item[0]) > item[1] for item in values)
        state = "met" if misses == 0 else f"missed by {misses} of {len(values)}"
        lines.append(f"goal {name}: {state}, worst {value:+.3f} at {where}")
    return lines


def main(argv=None):
    options = arguments(argv)
    chosen = runs(options.only, options.pairings, options.crossings, options.mismatch,
                  options.samples, options.heads, options.loop)
    if not chosen:
        print("crossings: the options leave no run", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(timed, chosen))

    failed = 0
    for run, (line, problem) in zip(chosen, results):
        if problem:
            failed += 1
            print(f"{name_of(run)}: FAILED, {problem}")
        else:
            print(f"{name_of(run)}: {line}")
    try:
        for line in goal_lines(chosen, results):
            print(line)
    except CrossingError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        failed += 1
    print(f"{len(results) - failed} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
