#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py                   datasheet plots from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

import measure  # noqa: E402
import spectrum  # noqa: E402

CORNERS    = ("tt", "ss_cold", "ff_hot")
COLOURS    = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
STYLES     = ("-", "--", ":", "-.")
RUN        = "signoff run signoff/weyro.toml"
TARGET_MHZ = 4.0
CODES      = 64
TRIM_TEMP  = 27.0
TRIM_VDD   = 1.8


class PlotError(Exception):
    pass


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="weyro datasheet plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff/weyro/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    return parser.parse_args(argv)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def rows(path, columns=()):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (run '{RUN}' first)")
    with open(path) as table:
        reader = csv.DictReader(table)
        found = list(reader)
        header = reader.fieldnames or []
    missing = [column for column in columns if column not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    if not found:
        raise PlotError(f"{path}: no rows")
    return found


def number(row, key, path):
    try:
        value = float(row[key])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: column {key!r} missing or not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{path}: column {key!r} is not finite")
    return value


def whole(row, key, path):
    value = number(row, key, path)
    if value != int(value):
        raise PlotError(f"{path}: column {key!r} holds {value}, not a whole number")
    return int(value)


def corner_folder(run, bench, corner):
    matches = sorted(Path(run, bench).glob(f"{corner}*"))
    if len(matches) != 1:
        raise PlotError(f"{Path(run, bench)}: {len(matches)} folders for corner {corner}, expected 1")
    return matches[0]


# ---------------------------------------------------------------------------
# Figures of each bench
# ---------------------------------------------------------------------------

def model_ranges(path):
    """Model frequency of every range in model.csv, {range: (codes, MHz)}.
    Every range found must hold each of the 64 codes once."""
    table = rows(path, ("coarse", "code", "freq_mhz"))
    ranges = {}
    for row in table:
        coarse, code = whole(row, "coarse", path), whole(row, "code", path)
        codes = ranges.setdefault(coarse, {})
        if code in codes:
            raise PlotError(f"{path}: range {coarse} code {code} appears twice")
        codes[code] = number(row, "freq_mhz", path)
    if sorted(ranges) != list(range(len(ranges))):
        raise PlotError(f"{path}: ranges {sorted(ranges)}, expected 0 upwards without a gap")
    curves = {}
    for coarse, codes in sorted(ranges.items()):
        if sorted(codes) != list(range(CODES)):
            absent = sorted(set(range(CODES)) - set(codes))
            raise PlotError(f"{path}: range {coarse} lacks codes {absent[:4]}"
                            f"{' ...' if len(absent) > 4 else ''} or holds codes outside 0 to 63")
        order = sorted(codes)
        curves[coarse] = (np.array(order), np.array([codes[code] for code in order]))
    return curves


def transistor_points(path):
    """Transistor frequency at the check codes, [(range, code, MHz)]."""
    table = rows(path, ("coarse", "code", "transistor_mhz"))
    return [(whole(row, "coarse", path), whole(row, "code", path), number(row, "transistor_mhz", path))
            for row in table]


def trimmed_points(path):
    """The kept range and code of trimmed.csv and its frequency against 27 C
    and 1.8 V, as ((range, code), [(temp, %)], [(vdd, %)]).

    The probe and bisection rows run at 27 C and 1.8 V only, so the kept
    code is the one that every other condition runs at."""
    table = rows(path, ("coarse", "code", "temp_c", "vdd_v", "freq_hz"))
    points = {}
    for row in table:
        key = (whole(row, "coarse", path), whole(row, "code", path),
               number(row, "temp_c", path), number(row, "vdd_v", path))
        freq = number(row, "freq_hz", path)
        if freq <= 0:
            raise PlotError(f"{path}: frequency {freq} is not positive")
        points[key] = freq

    moved = {(coarse, code) for coarse, code, temp, vdd in points if (temp, vdd) != (TRIM_TEMP, TRIM_VDD)}
    if len(moved) != 1:
        raise PlotError(f"{path}: temperature and supply runs at {len(moved)} codes, expected 1")
    kept = moved.pop()
    if kept + (TRIM_TEMP, TRIM_VDD) not in points:
        raise PlotError(f"{path}: no 27 C, 1.8 V run at range {kept[0]} code {kept[1]}")
    reference = points[kept + (TRIM_TEMP, TRIM_VDD)]

    at_kept = {(temp, vdd): freq for (coarse, code, temp, vdd), freq in points.items() if (coarse, code) == kept}
    temps = sorted((temp, measure.error_pct(freq, reference))
                   for (temp, vdd), freq in at_kept.items() if vdd == TRIM_VDD)
    vdds = sorted((vdd, measure.error_pct(freq, reference))
                  for (temp, vdd), freq in at_kept.items() if temp == TRIM_TEMP)
    if len(temps) < 2 or len(vdds) < 2:
        raise PlotError(f"{path}: range {kept[0]} code {kept[1]} has {len(temps)} temperatures "
                        f"and {len(vdds)} supplies, at least 2 of each are needed")
    return kept, temps, vdds


def startup_points(path):
    """Clock edges after a supply ramp, as (edge times, 1/period in MHz,
    time, supply)."""
    try:
        time, (supply, clock) = measure.read_wrdata(path, count=2)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    edges = measure.rising_edges(time, clock, 0.5 * supply[-1])
    if len(edges) < 3:
        raise PlotError(f"{path}: fewer than 3 clock edges")
    return edges[1:], 1e-6 / np.diff(edges), time, supply


def level_points(path):
    """The trimmed die of spread_levels.csv and its period at every spread
    code, as ((range, code, amplitude, dwell), {level: seconds})."""
    table = rows(path, ("coarse", "code", "amplitude", "dwell", "level", "period_ns"))
    dies = {(whole(row, "coarse", path), whole(row, "code", path), whole(row, "amplitude", path),
             whole(row, "dwell", path)) for row in table}
    if len(dies) != 1:
        raise PlotError(f"{path}: {len(dies)} dies, expected 1")
    periods = {}
    for row in table:
        level = whole(row, "level", path)
        if level in periods:
            raise PlotError(f"{path}: level {level} appears twice")
        value = number(row, "period_ns", path)
        if value <= 0:
            raise PlotError(f"{path}: period {value} ns is not positive")
        periods[level] = value * 1e-9
    if sorted(periods) != list(range(spectrum.LEVELS)):
        raise PlotError(f"{path}: levels {min(periods)} to {max(periods)} with gaps, expected 0 to "
                        f"{spectrum.LEVELS - 1}")
    return dies.pop(), periods


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def frequency_plot(run, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    ranges = set()
    for corner in CORNERS:
        folder = corner_folder(run, "model", corner)
        curves = model_ranges(folder / "model.csv")
        for coarse, (codes, freqs) in curves.items():
            axis.plot(codes, freqs, STYLES[coarse % len(STYLES)], color=COLOURS[corner], linewidth=1.1)
            ranges.add(coarse)
        measured = transistor_points(folder / "transistors.csv")
        axis.plot([code for _, code, _ in measured], [freq for _, _, freq in measured],
                  "o", color=COLOURS[corner], markersize=3.5, markerfacecolor="none")
    axis.axhline(TARGET_MHZ, color="0.3", linewidth=0.8)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_xlim(-1, CODES)
    axis.grid(alpha=0.3)

    corners = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    styles = [Line2D([], [], color="0.2", linestyle=STYLES[coarse % len(STYLES)], label=f"range {coarse}")
              for coarse in sorted(ranges)]
    first = axis.legend(handles=corners, fontsize=7, loc="upper right")
    axis.add_artist(first)
    axis.legend(handles=styles, fontsize=7, loc="upper center")

    footer(figure, f"lines: model; circles: transistors with the extracted core ({RUN}, model bench)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "frequency_code.png", dpi=90)
    plt.close(figure)


def trimmed_plot(run, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner in CORNERS:
        folder = corner_folder(run, "trimmed", corner)
        (coarse, code), temps, vdds = trimmed_points(folder / "trimmed.csv")
        label = f"{corner} (range {coarse}, code {code})"
        left.plot(*zip(*temps), "o-", color=COLOURS[corner], markersize=3.5, label=label)
        right.plot(*zip(*vdds), "o-", color=COLOURS[corner], markersize=3.5, label=label)
    left.set_xlabel("temperature (C), 1.8 V")
    left.set_ylabel("frequency against 27 C, 1.8 V (%)")
    right.set_xlabel("supply (V), 27 C")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    left.legend(fontsize=7)
    footer(figure, f"transistors with the extracted core, trimmed code ({RUN}, trimmed bench)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "drift_supply.png", dpi=90)
    plt.close(figure)


def startup_plot(run, out):
    folder = corner_folder(run, "startup", "tt")
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    supply_axis = axis.twinx()
    for name, label, colour in (("startup_fast.txt", "10 ns supply ramp", "tab:blue"),
                                ("startup_slow.txt", "100 us supply ramp", "tab:green")):
        edges, freqs, time, supply = startup_points(folder / name)
        axis.plot(edges * 1e6, freqs, ".", color=colour, markersize=2.5, label=label)
        supply_axis.plot(time * 1e6, supply, color=colour, linewidth=0.8, alpha=0.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("1 / period (MHz)")
    supply_axis.set_ylabel("VDD (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    footer(figure, f"transistors with the extracted core, tt, range 0 code 32 ({RUN}, startup bench)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "startup.png", dpi=90)
    plt.close(figure)


def spectrum_plot(run, out):
    folder = corner_folder(run, "model", "tt")
    (coarse, code, amplitude, dwell), periods = level_points(folder / "spread_levels.csv")
    centre = 1.0 / periods[spectrum.CENTRE]
    clocks = {"off": spectrum.clock_edges([spectrum.CENTRE], periods, 0.5)}
    for name, profile in spectrum.PROFILES.items():
        levels = spectrum.cycle_levels(profile(amplitude), dwell, spectrum.COUNT)
        clocks[name.replace("_", "-")] = spectrum.clock_edges(levels, periods, 0.5)

    figure, axes = plt.subplots(1, 2, figsize=(7.6, 3.4))
    for axis, (band, harmonic, rbw) in zip(axes, spectrum.BANDS):
        top = -np.inf
        for (name, edges), colour in zip(clocks.items(), ("0.3", "tab:blue", "tab:orange")):
            tuned, reading = spectrum.reading_curve(*edges, centre, harmonic, rbw)
            axis.plot(tuned / 1e6, reading, color=colour, linewidth=1.0, label=name)
            top = max(top, float(np.max(reading)))
        axis.set_xlim(harmonic * centre * 0.94 / 1e6, harmonic * centre * 1.06 / 1e6)
        axis.set_ylim(top - 40, top + 5)
        axis.set_xlabel(f"frequency (MHz), RBW {rbw / 1e3:g} kHz")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("reading (dB, 0/1 V clock)")
    axes[0].legend(fontsize=7)
    footer(figure, f"model, tt, range {coarse} code {code}, A = {amplitude}, dwell {dwell}, "
                   f"average-power reading ({RUN}, model bench)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "spread_spectrum.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    options = arguments(argv)
    run, out = Path(options.run), Path(options.out)
    if not run.is_dir():
        raise PlotError(f"{run}: no such folder (run '{RUN}' first)")
    out.mkdir(parents=True, exist_ok=True)
    frequency_plot(run, out)
    trimmed_plot(run, out)
    startup_plot(run, out)
    spectrum_plot(run, out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
