#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jitter.py                  period jitter estimate from .noise spectra
# ---------------------------------------------------------------------------
# Every figure here is an estimate from .noise, because ngspice has no
# periodic noise analysis and its devices make no noise in a transient. Each
# noise is a voltage error at a crossing over the ramp slope there, or a
# charge error over the ramp current.
#
# A period of CLK runs between two crossings of one threshold (VL for the
# rising edges, VH for the falling ones) with one crossing of the other
# between them. With s1, I1 and t1 the slope, current and time of the first
# ramp, s2 and I2 those of the second, and T the period,
#
#   dP = +-[v_other(t1) (1/s1 + 1/s2) - v_ref(0)/s1 - v_ref(T)/s2] - q1/I1 - q2/I2
#
# (+ with VL as the reference), where q1 and q2 are the charge errors over the
# two ramps. Comparator noise adds to the threshold that it watches.

import os
import re
import sys
from pathlib import Path

import numpy as np

import measure

# Noise below 1 kHz moves the period over more than 4000 cycles. That is
# frequency wander, which the frequency accuracy carries, and flicker noise
# would make the figure grow without limit as the band is extended downward.
# Above 1 GHz the comparators, whose first stages roll off in the tens of MHz,
# no longer follow RAMP, and the charge windows and hold capacitors have cut
# everything else long before.
F_LOW  = 1e3
F_HIGH = 1e9

POINTS_PER_DECADE = 4000

OPERATING_POINT = ("vl_static", "vh_static", "i_charge", "i_discharge", "cap_code0", "cap_code63")
CODES           = {"fastest code 0": "cap_code0", "slowest code 63": "cap_code63"}
EDGES           = {"rising": "low", "falling": "high"}

# own noise of each block with PB held, and PB itself
SPECTRA = {
    "ramp_charge":     ("ramp_charge.txt", 1),
    "ramp_discharge":  ("ramp_discharge.txt", 1),
    "threshold_low":   ("threshold_low.txt", 1),
    "threshold_high":  ("threshold_high.txt", 1),
    "comparator_low":  ("comparator_low.txt", 2),
    "comparator_high": ("comparator_high.txt", 2),
    "bias":            ("bias.txt", 1),
}

# the same blocks with PB free, for the sum that counts PB in each
FREE = {
    "ramp_charge":    "ramp_charge_free.txt",
    "ramp_discharge": "ramp_discharge_free.txt",
    "threshold_low":  "threshold_low_free.txt",
    "threshold_high": "threshold_high_free.txt",
}

# transfers from the PB voltage, real and imaginary parts
TRANSFERS = {
    "bias_transfer.txt":           ("low", "high", "charge"),
    "bias_transfer_discharge.txt": ("discharge",),
}

SOLVER = re.compile(r"^Using (.+?) as Direct Linear Solver", re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class JitterError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_operating_point(path):
    """The deck's `name = value` lines, every one of OPERATING_POINT positive."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise JitterError(f"{path}:{number}: not a `name = value` line: {line.strip()!r}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise JitterError(f"{path}:{number}: {match[2]!r} is not a number") from None
    for name in OPERATING_POINT:
        if name not in values:
            raise JitterError(f"{path}: {name} missing")
        if not values[name] > 0:
            raise JitterError(f"{path}: {name} = {values[name]:g}, expected a positive value")
    if values["vh_static"] <= values["vl_static"]:
        raise JitterError(f"{path}: VH {values['vh_static']:g} V is not above VL {values['vl_static']:g} V")
    return values


def read_band(path, count):
    """(frequency, signals) of a wrdata file that covers the band."""
    try:
        frequency, signals = measure.read_wrdata(path, count)
    except measure.MeasureError as error:
        raise JitterError(str(error)) from None
    if frequency[0] > F_LOW * 1.001 or frequency[-1] < F_HIGH * 0.999:
        raise JitterError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"not the band {F_LOW:g} to {F_HIGH:g} Hz")
    return frequency, signals


def read_spectrum(path, count=1):
    frequency, densities = read_band(path, count)
    for density in densities:
        if np.any(density <= 0):
            raise JitterError(f"{path}: a noise density is zero or negative")
    return frequency, densities


def read_transfers(folder):
    """{name: (frequency, complex transfer)} from the PB transfer files."""
    transfers = {}
    for file, names in TRANSFERS.items():
        frequency, columns = read_band(Path(folder) / file, 2 * len(names))
        for index, name in enumerate(names):
            transfers[name] = (frequency, columns[2 * index] + 1j * columns[2 * index + 1])
    return transfers


def check_solver(log):
    """Every analysis must have run on the sparse solver, as KLU stops .noise."""
    log = Path(log)
    if not log.is_file():
        raise JitterError(f"{log}: no such file, so the solver cannot be checked")
    solvers = SOLVER.findall(log.read_text(errors="replace"))
    if not solvers:
        raise JitterError(f"{log}: names no linear solver")
    others = sorted(solver for solver in set(solvers) if not solver.startswith("SPARSE"))
    if others:
        raise JitterError(f"{log}: an analysis ran on {others[0]}, not the sparse solver")


# ---------------------------------------------------------------------------
# Filters
# ---------------------------------------------------------------------------

def band_grid():
    decades = np.log10(F_HIGH / F_LOW)
    return np.logspace(np.log10(F_LOW), np.log10(F_HIGH), int(round(decades * POINTS_PER_DECADE)) + 1)


def power_on_grid(frequency, density, grid):
    """Power density on the grid, interpolated in log-log."""
    return np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))


def transfer_on_grid(frequency, transfer, grid):
    position = np.log(frequency)
    return (np.interp(np.log(grid), position, transfer.real)
            + 1j * np.interp(np.log(grid), position, transfer.imag))


def window(grid, start, stop):
    """Phasor of the integral over [start, stop] of a unit phasor at f."""
    omega = 2 * np.pi * grid
    return (np.exp(1j * omega * stop) - np.exp(1j * omega * start)) / (1j * omega)


def window_filter(grid, duration):
    """(sin(pi f t) / (pi f))^2, the charge error over a window of t."""
    return (np.sin(np.pi * grid * duration) / (np.pi * grid)) ** 2


def repeated_crossing_filter(grid, first, second, period):
    """The reference threshold, crossed at both ends: |1/s1 + exp(j w T)/s2|^2.

    This is a low-pass, (1/s1 + 1/s2)^2 at DC, because a slow shift of the
    threshold changes the ramp that ends at it and the one that starts from
    it alike.
    """
    return 1 / first ** 2 + 1 / second ** 2 + 2 * np.cos(2 * np.pi * grid * period) / (first * second)


def single_crossing_filter(grid, first, second):
    """The other threshold, crossed once: (1/s1 + 1/s2)^2 on its sampled noise."""
    return np.full_like(grid, (1 / first + 1 / second) ** 2)


def integrate(grid, power, weight):
    return float(np.trapezoid(power * weight, grid))


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

class Timing:
    """Slopes, ramp times and period at one timing capacitance.

    The period starts at a crossing of the reference threshold, "low" for
    the rising edge of CLK and "high" for its falling edge. The first ramp
    after it charges from VL or discharges from VH. Comparator delays are
    left out of the windows, a few percent of each.
    """

    def __init__(self, point, capacitance, reference):
        swing = point["vh_static"] - point["vl_static"]
        charge = (point["i_charge"], capacitance * swing / point["i_charge"])
        discharge = (point["i_discharge"], capacitance * swing / point["i_discharge"])
        self.capacitance = capacitance
        self.reference = reference
        self.other = {"low": "high", "high": "low"}[reference]
        self.sign = 1 if reference == "low" else -1
        self.first, self.second = ("charge", "discharge") if reference == "low" else ("discharge", "charge")
        self.current = {"charge": charge[0], "discharge": discharge[0]}
        self.duration = {"charge": charge[1], "discharge": discharge[1]}
        self.period = charge[1] + discharge[1]

    def slope(self, ramp):
        return self.current[ramp] / self.capacitance


def comparator_power(frequency, densities, grid):
    """Input-referred power over the comparator's own bandwidth.

    The output density over the low-frequency gain, S_out(f) / A(f_low)^2,
    so the first stage's roll-off closes the band.
    """
    output, referred = densities
    gain = output[0] / referred[0]
    return power_on_grid(frequency, output, grid) / gain ** 2


def block_errors(timing, spectra, grid):
    """RMS period error (s) of each block from its own spectrum."""
    power = {name: power_on_grid(spectra[name][0], spectra[name][1][0], grid)
             for name in ("ramp_charge", "ramp_discharge", "threshold_low", "threshold_high")}
    for name in ("comparator_low", "comparator_high"):
        power[name] = comparator_power(*spectra[name], grid)

    first, second = timing.slope(timing.first), timing.slope(timing.second)
    weight = {
        timing.reference: repeated_crossing_filter(grid, first, second, timing.period),
        timing.other:     single_crossing_filter(grid, first, second),
    }
    variance = {}
    for ramp in ("charge", "discharge"):
        charge_error = integrate(grid, power[f"ramp_{ramp}"], window_filter(grid, timing.duration[ramp]))
        variance[f"ramp_{ramp}"] = charge_error / timing.current[ramp] ** 2
    for threshold in ("low", "high"):
        variance[f"threshold_{threshold}"] = integrate(grid, power[f"threshold_{threshold}"], weight[threshold])
        variance[f"comparator_{threshold}"] = integrate(grid, power[f"comparator_{threshold}"], weight[threshold])
    return {name: float(np.sqrt(value)) for name, value in variance.items()}


def bias_error(timing, spectrum, transfers, grid):
    """RMS period error (s) of PB noise through every path at once.

    PB reaches VL, VH and both ramp currents, so its parts are summed as
    phasors before squaring. The period is a ratio of copies of PB, so they
    largely cancel at low frequency. PB's path into the comparators' bias is
    left out, as it moves both inputs of each pair alike.
    """
    path = {name: transfer_on_grid(*transfers[name], grid) for name in ("low", "high", "charge", "discharge")}
    first, second = timing.first, timing.second
    first_slope, second_slope = timing.slope(first), timing.slope(second)
    middle = timing.duration[first]
    omega = 2 * np.pi * grid

    crossings = (path[timing.other] * (1 / first_slope + 1 / second_slope) * np.exp(1j * omega * middle)
                 - path[timing.reference] * (1 / first_slope + np.exp(1j * omega * timing.period) / second_slope))
    charges = (path[first] / timing.current[first] * window(grid, 0, middle)
               + path[second] / timing.current[second] * window(grid, middle, timing.period))
    response = timing.sign * crossings - charges

    frequency, (density,) = spectrum
    power = power_on_grid(frequency, density, grid)
    return float(np.sqrt(integrate(grid, power, np.abs(response) ** 2)))


def root_sum_square(values):
    return float(np.sqrt(sum(value ** 2 for value in values)))


def summary(timing, spectra, free, transfers, grid):
    """Ramp, threshold, comparator, PB and total RMS (s) for one period.

    The blocks' own noises and PB are independent, so they add as squares.
    """
    own = block_errors(timing, spectra, grid)
    result = {
        "ramp":       root_sum_square([own["ramp_charge"], own["ramp_discharge"]]),
        "threshold":  root_sum_square([own["threshold_low"], own["threshold_high"]]),
        "comparator": root_sum_square([own["comparator_low"], own["comparator_high"]]),
        "bias":       bias_error(timing, spectra["bias"], transfers, grid),
    }
    result["period"] = root_sum_square(result.values())

    # PB left in each block and added as if independent, without its
    # cancellation, for comparison
    result["pb_in_each_part"] = root_sum_square(block_errors(timing, {**spectra, **free}, grid).values())
    return result


def estimate(folder):
    """{(code, edge): summary} for both codes and both edges of CLK."""
    folder = Path(folder)
    check_solver(folder / "run.log")
    point = read_operating_point(folder / "jitter_op.txt")
    spectra = {name: read_spectrum(folder / file, count) for name, (file, count) in SPECTRA.items()}
    free = {name: read_spectrum(folder / file) for name, file in FREE.items()}
    transfers = read_transfers(folder)
    grid = band_grid()
    return {(code, edge): summary(Timing(point, point[cap], reference), spectra, free, transfers, grid)
            for code, cap in CODES.items() for edge, reference in EDGES.items()}


def worst(results, keys=None):
    """The key with the larger period jitter."""
    return max(keys or results, key=lambda key: results[key]["period"])


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(results):
    code, edge = worst(results)
    picked = results[code, edge]
    where = f"estimate from .noise, {code}, {edge} CLK edges, {F_LOW / 1e3:g} kHz to {F_HIGH / 1e9:g} GHz"
    lines = ["Period jitter, an estimate from .noise (ngspice has no periodic noise analysis), "
             "with the parts added as uncorrelated"]
    for name in ("ramp", "threshold", "comparator", "bias"):
        lines.append(f"{name}_jitter_ps = {picked[name] * 1e12:.2f} ({where})")
    for other in CODES:
        key = worst(results, [(other, edge) for edge in EDGES])
        lines.append(f"jitter_code{other.split()[-1]}_ps = {results[key]['period'] * 1e12:.2f} "
                     f"(estimate from .noise, {other}, {key[1]} CLK edges)")
    lines.append(f"jitter_pb_in_each_part_ps = {picked['pb_in_each_part'] * 1e12:.2f} "
                 f"({where}, PB noise counted in each block without its cancellation)")
    lines.append(f"period_jitter_ps = {picked['period'] * 1e12:.2f} ({where})")
    return "\n".join(lines)


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("jitter: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        print(report(estimate(folder)))
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
