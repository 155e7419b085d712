#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spread.py                  spread modulator co-simulated with weyro
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import spectrum
from netlist import NetlistError
from trimmed import Bench, BenchError, conditioned_header, environment, run_ngspice

ROOT      = Path(__file__).resolve().parent.parent
MODULATOR = ROOT / "build" / "rtl" / "spread_cosim.vvp"
BODY      = ROOT / "benches" / "spread.inc"
PLATES    = ROOT / "benches" / "plates.inc"
CENTRE    = spectrum.CENTRE
BITS      = 5

# Code 0 of the fastest range and code 63 of the slowest. The record is
# sized from a period 5 to 10% above each point's own at the corner, and the
# longest serves any other corner. A record that runs short fails the run.
POINTS  = ((0, 0), (2, 63))
PERIODS = {"tt":      (0.21e-6, 0.40e-6),
           "ss_cold": (0.25e-6, 0.50e-6),
           "ff_hot":  (0.17e-6, 0.31e-6)}
LONGEST = (0.25e-6, 0.50e-6)

SETTLE    = 1.5e-6
OFF_COUNT = 6
SPARE     = 4
# The last step of a sweep, 15 to 16, turns spread bits 0 to 3 off at the
# bottom of the ramp, and their plates then settle for about 3 us to the
# level at which their switches hold them. The mode-off clock is read after.
OFF_SETTLE = 5e-6


def arguments():
    parser = argparse.ArgumentParser(description="weyro spread modulator co-simulated with the transistors")
    parser.add_argument("--top",     default="cells/weyro.spice")
    parser.add_argument("--step",    type=float, default=1e-9, help="largest time step (s)")
    parser.add_argument("--jobs",    type=int, default=2, help="parallel runs, one ngspice thread each")
    parser.add_argument("--timeout", type=float, default=2400, help="seconds for one ngspice run")
    return parser.parse_args()


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def period_levels(time, clock, pins, vdd):
    """Rising CLK edges and the spread code that holds over each period,
    read from the pins at the period's middle."""
    edges = measure.rising_edges(time, clock, vdd / 2)
    if len(edges) < 2:
        raise measure.MeasureError("fewer than two rising clock edges")
    middles = 0.5 * (edges[1:] + edges[:-1])
    levels = np.zeros(len(middles), dtype=int)
    for bit, pin in enumerate(pins):
        high = np.interp(middles, time, pin) > vdd / 2
        levels += high.astype(int) << bit
    return edges, levels


def sweep_figures(edges, levels, amplitude, centre=CENTRE, off_count=OFF_COUNT, skip=0):
    """Depth at both ends of the last whole triangular sweep before the mode
    turns off, and the sweep's mean frequency against the mode-off clock
    of off_count periods that follows it, after skip periods at the centre.

    The sweep that starts at the first level change is never measured, because the first switching of a unit after power-up also
    moves the charge that its floating plate took at the operating point,
    and can disturb that first sweep. Depths are in % of the
    mode-off frequency, positive when each end moves the clock the right way
    (fewer units faster, more units slower).
    """
    edges = np.asarray(edges, dtype=float)
    levels = np.asarray(levels, dtype=int)
    if len(edges) != len(levels) + 1:
        raise measure.MeasureError(f"{len(edges)} edges for {len(levels)} periods")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("clock edges are not rising in time")
    periods = np.diff(edges)
    expected = np.array(spectrum.triangle(amplitude), dtype=int)
    count = len(expected)

    moved = np.nonzero(levels != centre)[0]
    first = int(moved[0]) if len(moved) else len(levels)
    held = skip + off_count
    found = [index for index in range(first + count + 1, len(levels) - held + 1)
             if np.all(levels[index:index + held] == centre)
             and np.array_equal(levels[index - count:index], expected)]
    if not found:
        raise measure.MeasureError(f"no whole triangular sweep of amplitude {amplitude} after the one that "
                                   f"starts at the first level change, followed by {held} periods at the centre")
    off = found[0]
    begin = off - count
    period_off = float(np.mean(periods[off + skip:off + held]))

    sweep_periods = periods[begin:off]
    fast = sweep_periods[list(expected).index(centre - amplitude)]
    slow = sweep_periods[list(expected).index(centre + amplitude)]
    return {"freq_off_hz":    1.0 / period_off,
            "depth_fast_pct": 100.0 * (period_off / fast - 1.0),
            "depth_slow_pct": 100.0 * (1.0 - period_off / slow),
            "mean_error_pct": 100.0 * (period_off * count / float(np.sum(sweep_periods)) - 1.0)}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def skipped(period):
    """Mode-off periods passed over while the plates settle."""
    return int(np.ceil(OFF_SETTLE / period - 1e-9))


def record(amplitude, period):
    """Time at which the mode turns off, after the first sweep at the
    longest period, and the stop time: the sweep then running, at up to 4%
    slower, the settling and mode-off periods and a few spare periods."""
    sweep = 4 * amplitude * period * 1.04
    t_off = SETTLE + sweep + SPARE * period
    return t_off, t_off + sweep + (skipped(period) + OFF_COUNT + SPARE) * period


def deck(bench, coarse, code, t_off, t_stop, step):
    lines = bench.includes(f"* weyro spread co-simulation, range {coarse} code {code}")
    lines += ["",
              f".param code={code}",
              f".param coarse={coarse}",
              f".param t_off={t_off:.6e}",
              "vsupply vdd 0 {vdd}",
              "vbench vddb 0 {vdd}",
              ".options method=gear",
              f".include {PLATES}",
              f'.model modulator d_cosim simulation="ivlng" sim_args=["{MODULATOR}"] delay=0.1n',
              f".include {BODY}",
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=15",
              "save v(clk) v(spread0) v(spread1) v(spread2) v(spread3) v(spread4)",
              f"tran {step:g} {t_stop:.6e} 0 {step:g}",
              "wrdata spread.txt v(clk) v(spread0) v(spread1) v(spread2) v(spread3) v(spread4)",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def run_point(bench, options, coarse, code, period, temp, vdd):
    amplitude, _ = spectrum.amplitude_dwell(coarse, code)
    t_off, t_stop = record(amplitude, period)
    run = bench.folder / f"range{coarse}_code{code:02d}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(conditioned_header(bench.header, temp, vdd))
    (run / "spread.spice").write_text(deck(bench, coarse, code, t_off, t_stop, options.step))
    waveform = run / "spread.txt"
    waveform.unlink(missing_ok=True)

    run_ngspice(run, "spread.spice", options.timeout)
    try:
        time, (clock, *pins) = measure.read_wrdata(waveform, count=1 + BITS)
        edges, levels = period_levels(time, clock, pins, vdd)
        figures = sweep_figures(edges, levels, amplitude, skip=skipped(period))
    except measure.MeasureError as error:
        raise BenchError(f"{run.name}: {error}") from None
    print(f"{run.name}: A = {amplitude}, off {figures['freq_off_hz'] / 1e6:.5f} MHz, ends "
          f"{figures['depth_fast_pct']:+.3f} % and {-figures['depth_slow_pct']:+.3f} %, sweep mean "
          f"{figures['mean_error_pct']:+.4f} %", file=sys.stderr)
    return figures


def main():
    options = arguments()
    if not MODULATOR.is_file():
        raise BenchError(f"{MODULATOR}: no such file; make rtl builds it")
    if not BODY.is_file():
        raise BenchError(f"{BODY}: no such file")
    options.harness = str(BODY)
    bench = Bench(options)
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))

    periods = PERIODS.get(os.environ.get("SIGNOFF_CORNER", ""), LONGEST)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_point, bench, options, coarse, code, period, temp, vdd)
                   for (coarse, code), period in zip(POINTS, periods)]
        results = [future.result() for future in futures]

    for figures in results:
        print(f"depth_pct = {figures['depth_fast_pct']:.4f}")
        print(f"depth_pct = {figures['depth_slow_pct']:.4f}")
    for figures in results:
        print(f"mean_error_pct = {figures['mean_error_pct']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, measure.MeasureError, spectrum.SpectrumError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        sys.exit(1)
