# ---------------------------------------------------------------------------
# period_model.py            error-and-noise model of the weyro period
# ---------------------------------------------------------------------------
#
#   T = Cup * integral(dV / IC) + Cdown * integral(dV / ID)
#     + integral(dQup / IC) + integral(dQdown / ID)
#     + tdH * (1 + IC/ID) - QH / ID + tdL * (1 + ID/IC) + QL / IC
#     - (IC + ID) * (1/IC + 1/ID) * sum_on(Ron_b * Cb^2) / C
#
# Every integral runs from VL to VH. Cup and Cdown are the core at the code,
# taken on the oscillator's swing in each direction, C their mean, and Qup and
# Qdown are the charge that the rest of RAMP's load (comparator inputs, ramp
# cell, wiring) takes while charging and gives while discharging. tdH and tdL run
# from a threshold crossing to the charge-equivalent reversal of the ramp
# current, so each threshold's overshoot and return add tdH * (1 + IC/ID).
# QH and QL are the charge that RAMP's load keeps from an excursion beyond VH
# or VL, between the two crossings (mostly the tripping comparator's kick).
# An on switch makes its bit lag RAMP by I*Cb/C*Ron, which turns sign at each
# reversal and shortens both half periods.

from dataclasses import dataclass

import numpy as np

import measure

BITS    = 6
CODES   = 64
RANGES  = 3
SPREAD  = 5
LEVELS  = 32
CENTRE  = 16


class ModelError(Exception):
    pass


@dataclass
class Blocks:
    """Block figures at one corner, in volts, amperes, farads, ohms and seconds."""

    v_low:             float
    v_high:            float
    ramp_voltage:      np.ndarray
    charge_current:    np.ndarray
    discharge_current: np.ndarray   # magnitude, positive
    load_charge:       float        # integral(dQup / IC), seconds
    load_discharge:    float        # integral(dQdown / ID), seconds
    delay_cap:         np.ndarray   # core capacitance of each delay run
    delay_high:        np.ndarray
    delay_low:         np.ndarray
    kick_high:         np.ndarray   # charge kept over an excursion above VH
    kick_low:          np.ndarray   # charge kept over an excursion below VL
    bit_cap:           np.ndarray   # six bits, then the coarse capacitors BC0 and BC1
    switch_resistance: np.ndarray   # same order
    spread_cap:        np.ndarray   # five spread bits
    spread_resistance: np.ndarray   # same order

    def check(self):
        if not self.v_high > self.v_low > 0:
            raise ModelError(f"thresholds VL {self.v_low:.4g} V and VH {self.v_high:.4g} V are out of order")
        voltage = np.asarray(self.ramp_voltage, dtype=float)
        if voltage[0] > self.v_low or voltage[-1] < self.v_high or np.any(np.diff(voltage) <= 0):
            raise ModelError("the ramp current sweep must rise and span VL to VH")
        for name in ("charge_current", "discharge_current"):
            current = np.asarray(getattr(self, name), dtype=float)
            if current.shape != voltage.shape:
                raise ModelError(f"{name} has {current.size} points, the sweep has {voltage.size}")
            inside = (voltage >= self.v_low) & (voltage <= self.v_high)
            if not np.all(current[inside] > 0):
                raise ModelError(f"{name} is not positive between VL and VH")
        if len(self.delay_cap) < 2 or np.any(np.diff(self.delay_cap) <= 0):
            raise ModelError("delays need two or more rising core capacitances")
        for name in ("delay_high", "delay_low", "kick_high", "kick_low"):
            if len(getattr(self, name)) != len(self.delay_cap):
                raise ModelError(f"{name} has {len(getattr(self, name))} values for {len(self.delay_cap)} runs")
        if np.any(np.asarray(self.delay_high) <= 0) or np.any(np.asarray(self.delay_low) <= 0):
            raise ModelError("a loop delay is not positive")
        switched = BITS + RANGES - 1
        if len(self.bit_cap) != switched or len(self.switch_resistance) != switched:
            raise ModelError(f"bit capacitances and switch resistances need {switched} values, "
                             f"six bits and both coarse capacitors")
        if np.any(np.asarray(self.bit_cap) <= 0) or np.any(np.asarray(self.switch_resistance) <= 0):
            raise ModelError("a bit capacitance or switch resistance is not positive")
        if len(self.spread_cap) != SPREAD or len(self.spread_resistance) != SPREAD:
            raise ModelError(f"spread capacitances and switch resistances need {SPREAD} values")
        if np.any(np.asarray(self.spread_cap) <= 0) or np.any(np.asarray(self.spread_resistance) <= 0):
            raise ModelError("a spread bit capacitance or switch resistance is not positive")
        for name in ("load_charge", "load_discharge"):
            if not getattr(self, name) >= 0:
                raise ModelError(f"{name} is negative")


# ---------------------------------------------------------------------------
# Equation
# ---------------------------------------------------------------------------

def current_at(blocks, current, voltage):
    return float(np.interp(voltage, blocks.ramp_voltage, current))


def inverse_current_integral(blocks, current):
    """Integral of dV/I from VL to VH (trapezoids on 1/I over the sweep)."""
    voltage = np.asarray(blocks.ramp_voltage, dtype=float)
    inside = (voltage > blocks.v_low) & (voltage < blocks.v_high)
    points = np.concatenate(([blocks.v_low], voltage[inside], [blocks.v_high]))
    inverse = 1.0 / np.interp(points, voltage, current)
    return float(np.sum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(points)))


def on_switches(code, coarse):
    """Bits, then the coarse switches, that are on at one code of one range.
    The range select is a thermometer code, so range k turns on BC0 to
    BC(k-1)."""
    if coarse not in range(RANGES):
        raise ModelError(f"range {coarse!r} lies outside 0 to {RANGES - 1}")
    bits = [(code >> bit) & 1 for bit in range(BITS)]
    return np.array(bits + [int(coarse > index) for index in range(RANGES - 1)], dtype=bool)


def extended(x, points, values):
    """Linear interpolation that carries the end segments on beyond the
    points, since a spread level can take the core past the delay runs."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if x < points[0]:
        return float(values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0]))
    if x > points[-1]:
        return float(values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2]))
    return float(np.interp(x, points, values))


def spread_switches(level):
    """Spread bits that are on at one spread code."""
    if not 0 <= level < LEVELS:
        raise ModelError(f"spread code {level} lies outside 0 to {LEVELS - 1}")
    return np.array([(level >> bit) & 1 for bit in range(SPREAD)], dtype=bool)


def period(blocks, cap_up, cap_down, code, coarse, level=CENTRE):
    """Period in seconds at one code of one range and one spread code, the
    core's capacitance taken on the rising and the falling ramp at both."""
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} lies outside 0 to {CODES - 1}")
    if not (cap_up > 0 and cap_down > 0):
        raise ModelError(f"core capacitance {cap_up!r}, {cap_down!r} is not positive")
    core_cap = 0.5 * (cap_up + cap_down)

    up = inverse_current_integral(blocks, blocks.charge_current)
    down = inverse_current_integral(blocks, blocks.discharge_current)
    ramp = cap_up * up + cap_down * down + blocks.load_charge + blocks.load_discharge

    charge_high = current_at(blocks, blocks.charge_current, blocks.v_high)
    discharge_high = current_at(blocks, blocks.discharge_current, blocks.v_high)
    charge_low = current_at(blocks, blocks.charge_current, blocks.v_low)
    discharge_low = current_at(blocks, blocks.discharge_current, blocks.v_low)
    delay_high = extended(core_cap, blocks.delay_cap, blocks.delay_high)
    delay_low = extended(core_cap, blocks.delay_cap, blocks.delay_low)
    kick_high = extended(core_cap, blocks.delay_cap, blocks.kick_high)
    kick_low = extended(core_cap, blocks.delay_cap, blocks.kick_low)
    turns = (delay_high * (1 + charge_high / discharge_high) - kick_high / discharge_high
             + delay_low * (1 + discharge_low / charge_low) + kick_low / charge_low)

    middle = 0.5 * (blocks.v_low + blocks.v_high)
    charge = current_at(blocks, blocks.charge_current, middle)
    discharge = current_at(blocks, blocks.discharge_current, middle)
    cap = core_cap + (blocks.load_charge + blocks.load_discharge) / (up + down)
    on = on_switches(code, coarse)
    spread_on = spread_switches(level)
    lag = (np.sum(blocks.switch_resistance[on] * blocks.bit_cap[on] ** 2)
           + np.sum(blocks.spread_resistance[spread_on] * blocks.spread_cap[spread_on] ** 2)) / cap
    switches = (charge + discharge) * (1 / charge + 1 / discharge) * lag

    return ramp + turns - switches


def frequencies(blocks, caps_up, caps_down, coarse):
    """Frequency in Hz at every code of one range."""
    if len(caps_up) != CODES or len(caps_down) != CODES:
        raise ModelError(f"{len(caps_up)} and {len(caps_down)} core capacitances, expected {CODES}")
    return np.array([1.0 / period(blocks, caps_up[code], caps_down[code], code, coarse)
                     for code in range(CODES)])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def monotonic(*ranges):
    """1 when the frequency falls at every code step of every range."""
    return int(all(np.all(np.diff(np.asarray(freq, dtype=float)) < 0) for freq in ranges))


def max_step_pct(*ranges):
    """Largest step between neighbouring codes, in % of the slower code."""
    steps = [np.abs(np.asarray(freq[:-1], dtype=float) / np.asarray(freq[1:], dtype=float) - 1)
             for freq in ranges]
    return 100.0 * float(max(np.max(step) for step in steps))


def bit_caps(ranges):
    """Capacitance that each bit adds when switched on, from the fastest
    range, then that of each coarse capacitor, from code 0 of the range that
    turns it on against the range below."""
    if len(ranges) != RANGES:
        raise ModelError(f"{len(ranges)} ranges of core capacitance, expected {RANGES}")
    caps = [np.asarray(part, dtype=float) for part in ranges]
    if any(len(part) != CODES for part in caps):
        raise ModelError(f"every range needs {CODES} core capacitances")
    bits = [caps[0][1 << bit] - caps[0][0] for bit in range(BITS)]
    coarse = [caps[index + 1][0] - caps[index][0] for index in range(RANGES - 1)]
    return np.array(bits + coarse, dtype=float)


def load_time(time, voltage, current, sweep_voltage, cell_current, v_low, v_high):
    """Time that RAMP's own load adds to one half period: the integral of
    (I_cell - i) / I_cell over the record while the ramp lies between VL and
    VH, where i is the current into the source that moves RAMP at the
    oscillator's slope and I_cell the ramp cell's signed DC current there."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    inside = (voltage >= v_low) & (voltage <= v_high)
    if np.count_nonzero(inside) < 10:
        raise ModelError("the load record holds too few points between VL and VH")
    cell = np.interp(voltage, sweep_voltage, cell_current)
    if np.any(cell[inside] == 0) or np.any(np.sign(cell[inside]) != np.sign(cell[inside][0])):
        raise ModelError("the ramp cell current changes sign between VL and VH")
    share = np.where(inside, (cell - np.asarray(current, dtype=float)) / cell, 0.0)
    return float(np.sum(0.5 * (share[1:] + share[:-1]) * np.diff(time)))


SWING_MARGIN = 0.03


def swing(v_low, v_high, slope, start=0.2, margin=SWING_MARGIN, hold=20e-9):
    """Corners (time, volts) of a ramp that starts at start, then runs two
    periods between v_low - margin and v_high + margin at slope, and the
    windows (begin, end) in which its second rise and fall cross from one
    threshold to the other."""
    if not (slope > 0 and v_high > v_low):
        raise ModelError("the swing needs a positive slope and VH above VL")
    top, bottom = v_high + margin, v_low - margin
    span = (top - bottom) / slope
    first = hold + abs(top - start) / slope
    corners = [(0.0, start), (hold, start), (first, top), (first + span, bottom),
               (first + 2 * span, top), (first + 3 * span, bottom)]
    rise = (first + span + (v_low - bottom) / slope, first + span + (v_high - bottom) / slope)
    fall = (first + 2 * span + (top - v_high) / slope, first + 2 * span + (top - v_low) / slope)
    return corners, rise, fall


def excursion(v_low, v_high, cap, charge, discharge, margin=0.1, overshoot=0.15):
    """Corners (time, amperes) of an ideal current that moves cap from
    v_low - margin up through v_high to v_high + overshoot, down through
    v_low to v_low - overshoot and back up to v_low + margin."""
    if not (charge > 0 and discharge > 0 and cap > 0 and v_high > v_low):
        raise ModelError("the excursion needs positive currents and capacitance, and VH above VL")
    top = (v_high + overshoot - (v_low - margin)) * cap / charge
    bottom = top + (2 * overshoot + v_high - v_low) * cap / discharge
    end = bottom + (overshoot + margin) * cap / charge
    edge = 0.1e-9
    return [(0.0, charge), (top, charge), (top + edge, -discharge), (bottom, -discharge),
            (bottom + edge, charge), (end, charge)]


def delivered(corners, begin, end):
    """Charge that a piecewise-linear current delivers from begin to end."""
    time = [corner[0] for corner in corners]
    current = [corner[1] for corner in corners]
    return measure.mean_between(time, current, begin, end) * (end - begin)


def reversal_time(time, current, begin, end):
    """Time at which an ideal step between the currents at begin and end
    would move the same charge as the record does between them."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= begin < end <= time[-1]:
        raise ModelError(f"window {begin:.4g} s to {end:.4g} s lies outside the record")
    before = float(np.interp(begin, time, current))
    after = float(np.interp(end, time, current))
    if before * after >= 0:
        raise ModelError(f"the current does not turn between {begin:.4g} s and {end:.4g} s")
    charge = measure.mean_between(time, current, begin, end) * (end - begin)
    return (charge + before * begin - after * end) / (before - after)
