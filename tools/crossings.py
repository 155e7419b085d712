#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py             block benches at the crossings of the corners
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import pairing_run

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

PAIRINGS = [(process, passives, 27, 1.80) for process in ("tt", "ss", "ff") for passives in ("high", "low")]
PAIRING_BENCHES = ("range", "overlap")
TRIMMED = "trimmed"
BENCHES = (TRIMMED, *PAIRING_BENCHES, *BLOCK_BENCHES)


def runs(benches=BENCHES, pairings=None):
    # The trimmed bench runs one deck after another, so it starts first.
    chosen = [condition for condition in PAIRINGS
              if pairings is None or f"{condition[0]}_{condition[1]}" in pairings]
    if TRIMMED in benches:
        for condition in chosen:
            yield TRIMMED, condition
    for condition in CROSSINGS:
        for bench in BLOCK_BENCHES:
            if bench in benches:
                yield bench, condition
    for condition in chosen:
        for bench in PAIRING_BENCHES:
            if bench in benches:
                yield bench, condition


def name_of(bench, condition):
    process, passives, temp, vdd = condition
    return f"{bench} {process} res/cap {passives} {temp:g} C {vdd:g} V"


def one(bench, condition):
    process, passives, temp, vdd = condition
    try:
        found = pairing_run.run(f"benches/{bench}.sp", process, passives, passives, vdd, temp)
    except (pairing_run.PairingError, pairing_run.NetlistError, OSError) as problem:
        return None, str(problem)
    if not found:
        return None, "the deck printed no figures"
    return ", ".join(f"{key}={value:.5g}" for key, value in found), None


# ---------------------------------------------------------------------------
# Trimmed bench at a pairing
# ---------------------------------------------------------------------------

def trimmed_line(figures):
    drift = ", ".join(f"{value:+.3f} at {temp:g} C" for temp, value in figures["drift_pct"].items())
    supply = ", ".join(f"{value:+.3f} at {vdd:g} V" for vdd, value in figures["supply_dev_pct"].items())
    return (f"range {figures['coarse']} code {figures['code']}, "
            f"freq_error_pct={figures['freq_error_pct']:+.4f}, "
            f"half_step_pct={figures['half_step_pct']:.4f}, "
            f"drift_pct {drift}, supply_dev_pct {supply}")


def one_trimmed(condition):
    process, passives, temp, vdd = condition
    folder = pairing_run.ROOT / "build" / "crossings" / TRIMMED / f"{process}_{passives}"
    try:
        _, pattern, drawn = pairing_run.library_cells()
        netlist = pairing_run.cell_text(pairing_run.bench_cells(TRIMMED), pattern, drawn)
        found = pairing_run.run_trimmed(process, passives, passives, vdd, temp, folder, netlist)
        return trimmed_line(pairing_run.trimmed_figures(found)), None
    except (pairing_run.PairingError, pairing_run.NetlistError, OSError) as problem:
        return None, str(problem)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings, "
                                                 "and the range, overlap and trimmed benches at the "
                                                 "six pairings.")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    parser.add_argument("--only", nargs="+", choices=BENCHES, default=BENCHES, help="these benches")
    parser.add_argument("--pairings", nargs="+", choices=[f"{p}_{r}" for p, r, _, _ in PAIRINGS],
                        help="these pairings of the pairing and trimmed benches (default: all six)")
    options = parser.parse_args(argv)

    chosen = list(runs(options.only, options.pairings))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda item: one_trimmed(item[1]) if item[0] == TRIMMED else one(*item),
                                chosen))

    failed = 0
    for (bench, condition), (line, problem) in zip(chosen, results):
        if problem:
            failed += 1
            print(f"{name_of(bench, condition)}: FAILED, {problem}")
        else:
            print(f"{name_of(bench, condition)}: {line}")
    print(f"{len(results) - failed} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
