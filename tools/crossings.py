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


def runs():
    for condition in CROSSINGS:
        for bench in BLOCK_BENCHES:
            yield bench, condition
    for condition in PAIRINGS:
        for bench in PAIRING_BENCHES:
            yield bench, condition


def one(bench, condition):
    process, passives, temp, vdd = condition
    name = f"{bench} {process} res/cap {passives} {temp:g} C {vdd:g} V"
    try:
        found = pairing_run.run(f"benches/{bench}.sp", process, passives, passives, vdd, temp)
    except (pairing_run.PairingError, pairing_run.NetlistError, OSError) as problem:
        return name, None, str(problem)
    if not found:
        return name, None, "the deck printed no figures"
    return name, found, None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(argv)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda item: one(*item), runs()))

    failed = 0
    for name, found, problem in results:
        if problem:
            failed += 1
            print(f"{name}: FAILED, {problem}")
        else:
            print(f"{name}: " + ", ".join(f"{key}={value:.5g}" for key, value in found))
    print(f"{len(results) - failed} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
