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

import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
RUN = "signoff run signoff/weyro.toml"
TARGET_MHZ = 4.0


class PlotError(Exception):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="weyro datasheet plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff/weyro/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    return parser.parse_args()


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (run '{RUN}' first)")
    with open(path) as table:
        found = list(csv.DictReader(table))
    if not found:
        raise PlotError(f"{path}: no rows")
    return found


def number(row, key, path):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: column {key!r} missing or not a number") from None


def corner_folder(run, bench, corner):
    matches = sorted(Path(run, bench).glob(f"{corner}*"))
    if len(matches) != 1:
        raise PlotError(f"{Path(run, bench)}: {len(matches)} folders for corner {corner}, expected 1")
    return matches[0]


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


# ---------------------------------------------------------------------------
# Frequency against code
# ---------------------------------------------------------------------------

def frequency_plot(run, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        folder = corner_folder(run, "model", corner)
        model = rows(folder / "model.csv")
        for coarse, style in ((0, "-"), (1, "--")):
            chosen = [row for row in model if int(number(row, "coarse", folder)) == coarse]
            codes = [number(row, "code", folder) for row in chosen]
            freqs = [number(row, "freq_mhz", folder) for row in chosen]
            label = f"{corner}, {'slow' if coarse else 'fast'} range"
            axis.plot(codes, freqs, style, color=COLOURS[corner], linewidth=1.2, label=label)
        measured = rows(folder / "transistors.csv")
        axis.plot([number(row, "code", folder) for row in measured],
                  [number(row, "transistor_mhz", folder) for row in measured],
                  "o", color=COLOURS[corner], markersize=3.5, markerfacecolor="none")
    axis.axhline(TARGET_MHZ, color="0.3", linewidth=0.8)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_xlim(0, 63)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    footer(figure, f"lines: model; circles: transistors with the extracted core ({RUN}, model bench)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "frequency_code.png", dpi=90)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Drift and supply at the trimmed code
# ---------------------------------------------------------------------------

def trimmed_plot(run, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner in CORNERS:
        folder = corner_folder(run, "trimmed", corner)
        table = rows(folder / "trimmed.csv")
        kept = table[-1]
        coarse, code = int(number(kept, "coarse", folder)), int(number(kept, "code", folder))
        points = {(number(row, "temp_c", folder), number(row, "vdd_v", folder)): number(row, "freq_hz", folder)
                  for row in table
                  if int(number(row, "coarse", folder)) == coarse and int(number(row, "code", folder)) == code}
        if (27.0, 1.8) not in points:
            raise PlotError(f"{folder / 'trimmed.csv'}: no 27 C, 1.8 V run at the kept code")
        reference = points[(27.0, 1.8)]
        temps = sorted(temp for temp, vdd in points if vdd == 1.8)
        vdds = sorted(vdd for temp, vdd in points if temp == 27.0)
        label = f"{corner} (range {coarse}, code {code})"
        left.plot(temps, [measure.error_pct(points[(temp, 1.8)], reference) for temp in temps],
                  "o-", color=COLOURS[corner], markersize=3.5, label=label)
        right.plot(vdds, [measure.error_pct(points[(27.0, vdd)], reference) for vdd in vdds],
                   "o-", color=COLOURS[corner], markersize=3.5, label=label)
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


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup_plot(run, out):
    folder = corner_folder(run, "startup", "tt")
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    supply_axis = axis.twinx()
    for name, label, colour in (("startup_fast.txt", "10 ns supply ramp", "tab:blue"),
                                ("startup_slow.txt", "100 us supply ramp", "tab:green")):
        try:
            time, (supply, clock) = measure.read_wrdata(folder / name, count=2)
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None
        edges = measure.rising_edges(time, clock, 0.5 * supply[-1])
        if len(edges) < 3:
            raise PlotError(f"{folder / name}: fewer than 3 clock edges")
        axis.plot(edges[1:] * 1e6, 1e-6 / np.diff(edges), ".", color=colour, markersize=2.5, label=label)
        supply_axis.plot(time * 1e6, supply, color=colour, linewidth=0.8, alpha=0.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("1 / period (MHz)")
    supply_axis.set_ylabel("VDD (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    footer(figure, f"transistors with the extracted core, tt, code 32 of the fast range ({RUN}, startup bench)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "startup.png", dpi=90)
    plt.close(figure)


def main():
    options = arguments()
    run, out = Path(options.run), Path(options.out)
    if not run.is_dir():
        raise PlotError(f"{run}: no such folder (run '{RUN}' first)")
    out.mkdir(parents=True, exist_ok=True)
    frequency_plot(run, out)
    trimmed_plot(run, out)
    startup_plot(run, out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
