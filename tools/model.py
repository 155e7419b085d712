#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py                   model bench, block runs and whole-circuit check
# ---------------------------------------------------------------------------

import argparse
import copy
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import period_model
import plates
import spectrum
from plates import range_pins, spread_pins, trim_pins
from netlist import NetlistError, kit_cells
from trimmed import Bench, BenchError, environment, run_ngspice

CHECK_CODES    = (0, 31, 32, 63)
DELAY_CODES    = (0, 32)
DELAY_WINDOW   = 2e-9
DELAY_STEP     = 0.05e-9
BANK_STEP      = 0.5e-9
TOP_CELL       = Path("cells/weyro.spice")
DC_NODES       = ("vl", "vh", "b0", "b1", "b2", "b3", "b4", "b5", "bc0", "bc1", "s0", "s1", "s2", "s3", "s4")
SWITCHED       = 8
SWITCH_CURRENT = 1e-6
PERIOD_MARGIN  = 0.05
TARGET_HZ      = 4.0e6

# Core near the middle code of each range, which sets the swing's slope. A
# slope 35% off moves the core's charge by under 20 ppm (ff_hot, range 2), so
# estimates serve.
SWING_CAPS = (2.1e-12, 2.8e-12, 3.5e-12)


def arguments():
    parser = argparse.ArgumentParser(description="weyro error-and-noise model against the transistors")
    parser.add_argument("--top",     default=str(TOP_CELL))
    parser.add_argument("--harness", default="benches/harness.inc")
    parser.add_argument("--clock",   default="clk")
    # The runs start from the operating point, and their first period already
    # lies within 0.01% of the last at every corner, so the window opens early.
    parser.add_argument("--start",   type=float, default=0.5e-6, help="whole-circuit window start (s)")
    parser.add_argument("--periods", type=int, default=8, help="whole periods in each window")
    parser.add_argument("--step",    type=float, default=1e-9, help="whole-circuit largest step (s)")
    parser.add_argument("--jobs",    type=int, default=4, help="parallel runs, one ngspice thread each")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds for one ngspice run")
    parser.add_argument("--no-transistors", action="store_true",
                        help="model only, without the whole-circuit runs")
    return parser.parse_args()


# ---------------------------------------------------------------------------
# Block decks
# ---------------------------------------------------------------------------

def wire_loads(top):
    """The top cell's estimated wire loads, on the block benches' node names."""
    loads = re.findall(r"^(cw_\w+)\s+(\w+)\s+(\w+)\s+(\S+)\s*$", Path(top).read_text(),
                       flags=re.IGNORECASE | re.MULTILINE)
    if not loads:
        raise BenchError(f"{top}: no estimated wire loads (cw_...) found")
    names = {"vss": "0", "vdd": "vdd"}
    return [f"{name} {names.get(a.lower(), a.lower())} {names.get(b.lower(), b.lower())} {value}"
            for name, a, b, value in loads]


def parse_values(log, prefix, names):
    """NAME = VALUE lines behind prefix, each expected name exactly once."""
    try:
        return measure.log_values(log, prefix, names)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


class BlockRuns:

    def __init__(self, folder, header, netlist, top, timeout):
        self.folder = folder
        self.timeout = timeout
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.loads = wire_loads(top)
        self.turns = {}
        fixtures = [Path(name).read_text() for name in
                    ("benches/model_blocks.inc", "benches/model_dc.inc",
                     "benches/model_delay.inc", "benches/model_load.inc",
                     "benches/model_bank.inc")]
        cells = kit_cells([self.netlist.read_text()] + fixtures)
        self.cells = folder / "kit_cells.spice"
        self.cells.write_text(cells)

    def run(self, name, title, body):
        run = self.folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "header.spice").write_text(self.header)
        lines = [f"* {title}",
                 ".include header.spice",
                 f".include {self.netlist}",
                 f".include {self.cells}",
                 *body,
                 ".end", ""]
        (run / "deck.spice").write_text("\n".join(lines))
        log = run_ngspice(run, "deck.spice", self.timeout)
        return run, log

    def settled_plates(self, vdd, v_low, v_high):
        """Every off plate's voltage at the bottom of the model's swing, once
        a long run of the core and switches alone, every unit off, has
        settled it. The swept runs start there."""
        low, high = v_low - period_model.SWING_MARGIN, v_high + period_model.SWING_MARGIN
        found, _ = plates.settle(lambda name, title, body: self.run(name, title, body)[1],
                                 vdd, 0, 0, low, high, "benches/model_bank.inc", spread=0)
        self.plates = found
        return found

    def swept_core(self, name, title, v_low, v_high, slope, fixed, steps):
        """Core capacitance, rising and falling, from the charge that moves
        RAMP between the thresholds, once for each list of alter lines in
        steps, after the alter lines in fixed. RAMP starts at the bottom of
        the swing with the plates where settled_plates left them."""
        corners, rise, fall = period_model.swing(v_low, v_high, slope,
                                                 start=v_low - period_model.SWING_MARGIN)
        points = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in corners)
        lines = [".include benches/model_bank.inc",
                 f"vramp ramp 0 pwl({points})",
                 ".ic " + " ".join(f"v({plate})={volts:.6f}" for plate, volts in self.plates.items()),
                 ".options method=gear",
                 ".control",
                 "set num_threads=1",
                 *fixed]
        # the turns: from the first fall's VL crossing to the second rise's,
        # and between the second rise's and fall's VH crossings
        low_turn = (rise[0] - 2 * period_model.SWING_MARGIN / slope, rise[0])
        high_turn = (rise[1], fall[0])
        for index, settings in enumerate(steps):
            lines += [*settings,
                      f"tran {BANK_STEP:g} {corners[-1][0]:.6e} 0 {BANK_STEP:g}",
                      f"meas tran q_up integ i(vramp) from={rise[0]:.6e} to={rise[1]:.6e}",
                      f"meas tran q_down integ i(vramp) from={fall[0]:.6e} to={fall[1]:.6e}",
                      f"meas tran q_low integ i(vramp) from={low_turn[0]:.6e} to={low_turn[1]:.6e}",
                      f"meas tran q_high integ i(vramp) from={high_turn[0]:.6e} to={high_turn[1]:.6e}",
                      *[f'echo "model_bank: q_{side}_{index} = $&q_{side}"'
                        for side in ("up", "down", "low", "high")],
                      "destroy all"]
        lines.append(".endc")
        _, log = self.run(name, title, lines)
        count = len(steps)
        values = parse_values(log, "model_bank:",
                              [f"q_{side}_{index}" for index in range(count)
                               for side in ("up", "down", "low", "high")])
        swing = v_high - v_low
        caps_up = np.array([-values[f"q_up_{index}"] / swing for index in range(count)])
        caps_down = np.array([values[f"q_down_{index}"] / swing for index in range(count)])
        # Charge that the source delivers over each turn beyond a threshold,
        # as the delay runs count their kicks: none for a linear core. The
        # off plates' channels return at the bottom what they draw over the
        # rest of the period.
        self.turns[name] = (np.array([-values[f"q_low_{index}"] for index in range(count)]),
                            np.array([-values[f"q_high_{index}"] for index in range(count)]))
        return caps_up, caps_down

    def bank(self, coarse, vdd, v_low, v_high, slope):
        """Core capacitance at every code of one range, rising and falling."""
        return self.swept_core(
            f"bank{coarse}", f"model: core on the swing, range {coarse}", v_low, v_high, slope,
            range_pins(vdd, coarse),
            [trim_pins(vdd, code) for code in range(period_model.CODES)])

    def spread(self, vdd, v_low, v_high, slope, coarse=1, code=32):
        """Core capacitance at every spread code, at one code of one range,
        rising and falling."""
        return self.swept_core(
            "spread", f"model: core on the swing over the spread codes, range {coarse} code {code}",
            v_low, v_high, slope, range_pins(vdd, coarse) + trim_pins(vdd, code),
            [spread_pins(vdd, level) for level in range(period_model.LEVELS)])

    def direct_current(self):
        run, log = self.run("dc", "model: thresholds, ramp currents and switch drops",
                            [".include benches/model_dc.inc"])
        values = parse_values(log, "model_dc:", [f"v_{node}" for node in DC_NODES])
        voltage, (charge,) = measure.read_wrdata(run / "charge.txt", count=1)
        other, (discharge,) = measure.read_wrdata(run / "discharge.txt", count=1)
        if not np.array_equal(voltage, other):
            raise BenchError("the charge and discharge sweeps differ in voltage")
        return values, voltage, charge, -discharge

    def load(self, steer, v_from, v_to, slope):
        params = [f".param steer={steer}", f".param v_from={v_from:.6f}", f".param v_to={v_to:.6f}",
                  f".param slope={slope:.6e}"]
        name = "load_charge" if steer else "load_discharge"
        run, _ = self.run(name, f"model: RAMP load, steer {steer}",
                          [".include benches/model_blocks.inc", *self.loads, *params,
                           ".include benches/model_load.inc"])
        return measure.read_wrdata(run / "load.txt", count=2)

    def delay(self, index, cap, load_cap, charge, discharge, v_low, v_high):
        """Loop delays and kicks with the core at cap. The excursion is timed
        on the core and RAMP's own load, so that the ramp really overshoots
        each threshold by the planned amount."""
        corners = period_model.excursion(v_low, v_high, cap + load_cap, charge, discharge)
        top = corners[1][0]
        current = " ".join(f"{time:.6e} {amperes:.6e}" for time, amperes in corners)
        lines = [".include benches/model_blocks.inc", *self.loads,
                 f".param cx={cap:.6e}", f".param v_start={v_low - 0.1:.6f}",
                 ".include benches/model_delay.inc",
                 f"iramp 0 ramp pwl({current})",
                 f"vhold cell 0 pwl(0 {v_high:.6f} {top + 10e-9:.6e} {v_high:.6f} "
                 f"{top + 30e-9:.6e} {v_low:.6f})",
                 ".control",
                 "set num_threads=1",
                 f"tran {DELAY_STEP:g} {corners[-1][0]:.6e} 0 {DELAY_STEP:g}",
                 "wrdata delay.txt v(ramp) i(vhold)",
                 ".endc"]
        run, _ = self.run(f"delay{index}", f"model: loop delay at {cap * 1e12:.4f} pF", lines)
        time, (ramp, held) = measure.read_wrdata(run / "delay.txt", count=2)
        return loop_delays(time, ramp, held, corners, v_low, v_high)


def loop_delays(time, ramp, current, corners, v_low, v_high, window=DELAY_WINDOW):
    """Delays from the ramp's crossing of VH (rising) and VL (falling) to the
    charge-equivalent reversal of the ramp cell's current, and the charge
    that the ideal source delivers between the two crossings of each
    threshold, which the load keeps."""
    ramp = np.asarray(ramp, dtype=float)
    up_high = measure.rising_edges(time, ramp, v_high)
    down_high = measure.rising_edges(time, -ramp, -v_high)
    down_low = measure.rising_edges(time, -ramp, -v_low)
    up_low = measure.rising_edges(time, ramp, v_low)
    try:
        cross_high = up_high[0]
        back_high = down_high[down_high > cross_high][0]
        cross_low = down_low[down_low > back_high][0]
        back_low = up_low[up_low > cross_low][0]
    except IndexError:
        raise BenchError("the delay run's ramp does not cross VH up and down, then VL down and up") from None
    top = float(time[np.argmax(np.where(time < cross_low, ramp, -np.inf))])
    bottom = float(time[np.argmin(np.where(time > cross_low, ramp, np.inf))])
    try:
        turn_high = period_model.reversal_time(time, current, cross_high - window, top)
        turn_low = period_model.reversal_time(time, current, cross_low - window, bottom)
    except period_model.ModelError as error:
        raise BenchError(f"delay run: {error}") from None
    return (turn_high - cross_high, turn_low - cross_low,
            period_model.delivered(corners, cross_high, back_high),
            period_model.delivered(corners, cross_low, back_low))


# ---------------------------------------------------------------------------
# Model at one corner
# ---------------------------------------------------------------------------

def blocks_at_corner(runs, jobs, vdd):
    values, voltage, charge, discharge = runs.direct_current()
    v_low, v_high = values["v_vl"], values["v_vh"]
    middle = 0.5 * (v_low + v_high)
    i_charge = float(np.interp(middle, voltage, charge))
    i_discharge = float(np.interp(middle, voltage, discharge))

    # core on the swing from settled plates, then the load at the slopes of
    # the middle range's code 32
    runs.settled_plates(vdd, v_low, v_high)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(runs.bank, coarse, vdd, v_low, v_high, i_charge / cap)
                   for coarse, cap in enumerate(SWING_CAPS)]
        spread_future = pool.submit(runs.spread, vdd, v_low, v_high, i_charge / SWING_CAPS[1])
        cores = [future.result() for future in futures]
        spread = spread_future.result()
    caps = [0.5 * (up + down) for up, down in cores]
    spread_caps = 0.5 * (spread[0] + spread[1])

    middle_cap = caps[1][32]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        up = pool.submit(runs.load, 1, v_low - 0.15, v_high + 0.05, i_charge / middle_cap)
        down = pool.submit(runs.load, 0, v_high + 0.15, v_low - 0.05, i_discharge / middle_cap)
        (time_up, (ramp_up, current_up)), (time_down, (ramp_down, current_down)) = up.result(), down.result()
    load_charge = period_model.load_time(time_up, ramp_up, current_up, voltage, charge, v_low, v_high)
    load_discharge = period_model.load_time(time_down, ramp_down, current_down, voltage, -discharge,
                                            v_low, v_high)

    # Codes 31 and 32 differ by one unit, and code 63 lies close to the next
    # range's code 0, so the runs take codes 0 and 32 of each range and the
    # slowest code, and the equation interpolates between them.
    delay_caps = [part[code] for part in caps for code in DELAY_CODES] + [caps[-1][63]]
    plate_low, plate_high = ([runs.turns[f"bank{coarse}"][side][code]
                              for coarse in range(period_model.RANGES) for code in DELAY_CODES]
                             + [runs.turns[f"bank{period_model.RANGES - 1}"][side][63]]
                             for side in (0, 1))
    load_cap = 0.5 * (load_charge * i_charge + load_discharge * i_discharge) / (v_high - v_low)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        delays = list(pool.map(lambda item: runs.delay(item[0], item[1], load_cap, i_charge, i_discharge,
                                                       v_low, v_high), enumerate(delay_caps)))

    resistance = np.array([values[f"v_{node}"] for node in DC_NODES[2:]]) / SWITCH_CURRENT
    spread_bits = np.array([spread_caps[1 << bit] - spread_caps[0] for bit in range(period_model.SPREAD)])
    blocks = period_model.Blocks(
        v_low=v_low, v_high=v_high, ramp_voltage=voltage,
        charge_current=charge, discharge_current=discharge,
        load_charge=load_charge, load_discharge=load_discharge,
        delay_cap=np.array(delay_caps), delay_high=np.array([d[0] for d in delays]),
        delay_low=np.array([d[1] for d in delays]),
        kick_high=np.array([d[2] for d in delays]) + np.array(plate_high),
        kick_low=np.array([d[3] for d in delays]) + np.array(plate_low),
        bit_cap=period_model.bit_caps(caps),
        switch_resistance=resistance[:SWITCHED],
        spread_cap=spread_bits,
        spread_resistance=resistance[SWITCHED:])
    try:
        blocks.check()
    except period_model.ModelError as error:
        raise BenchError(f"block results: {error}") from None
    return blocks, cores, spread


# ---------------------------------------------------------------------------
# Spread mode
# ---------------------------------------------------------------------------

def level_periods(blocks, cores, spread, coarse, code, levels):
    """Period at each spread code of one trim code, the spread bank's
    capacitance against its centre added to the core's on either ramp."""
    up, down = cores[coarse][0][code], cores[coarse][1][code]
    centre = period_model.CENTRE
    return {level: period_model.period(blocks, up + spread[0][level] - spread[0][centre],
                                       down + spread[1][level] - spread[1][centre], code, coarse, level)
            for level in levels}


def depths(periods, amplitude):
    """Frequency at both ends of the sweep against the centre, in %, each
    positive when it moves the clock the right way."""
    centre = period_model.CENTRE
    return (100.0 * (periods[centre] / periods[centre - amplitude] - 1.0),
            100.0 * (1.0 - periods[centre] / periods[centre + amplitude]))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def records(options, model):
    """Transient length of each whole-circuit run: the settling time, then
    one period more than asked at the model's period, plus a margin."""
    stops = {}
    for coarse, code in check_points():
        period = 1.0 / model[coarse][code]
        stops[coarse, code] = options.start + (options.periods + 1) * period * (1 + PERIOD_MARGIN)
    return stops


def whole_periods(freq, start, stop):
    """Fewest whole periods that a window of stop - start holds at freq."""
    return int(np.floor((stop - start) * freq)) - 1


def check_windows(measured, stops, start, periods):
    """Fail when a run's window held fewer whole periods than asked, which
    happens when the transistors run much slower than the model."""
    for (coarse, code), freq in measured.items():
        held = whole_periods(freq, start, stops[coarse, code])
        if held < periods:
            raise BenchError(f"range {coarse} code {code} runs {1e9 / freq:.1f} ns a period, so its window "
                             f"holds {held} whole periods, fewer than {periods}")


def check_points():
    return [(coarse, code) for coarse in range(period_model.RANGES) for code in CHECK_CODES]


def main():
    options = arguments()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)
    if not 1 <= options.jobs <= 4:
        raise BenchError(f"--jobs {options.jobs}: 1 to 4 runs at once")

    # model at every code of each range
    runs = BlockRuns(folder, header, netlist, options.top, options.timeout)
    blocks, cores, spread = blocks_at_corner(runs, options.jobs, vdd)
    model = [period_model.frequencies(blocks, up, down, coarse) for coarse, (up, down) in enumerate(cores)]

    with open(folder / "model.csv", "w") as table:
        table.write("coarse,code,core_up_pf,core_down_pf,freq_mhz\n")
        for coarse, (caps_up, caps_down) in enumerate(cores):
            for code in range(period_model.CODES):
                table.write(f"{coarse},{code},{caps_up[code] * 1e12:.6f},{caps_down[code] * 1e12:.6f},"
                            f"{model[coarse][code] / 1e6:.6f}\n")

    print(f"VL {blocks.v_low:.5f} V, VH {blocks.v_high:.5f} V, load adds {blocks.load_charge * 1e9:.3f} ns "
          f"rising and {blocks.load_discharge * 1e9:.3f} ns falling", file=sys.stderr)
    for index, cap in enumerate(blocks.delay_cap):
        print(f"delay at {cap * 1e12:.4f} pF: high {blocks.delay_high[index] * 1e9:.3f} ns, "
              f"low {blocks.delay_low[index] * 1e9:.3f} ns, kick high {blocks.kick_high[index] * 1e15:.2f} fC, "
              f"low {blocks.kick_low[index] * 1e15:.2f} fC", file=sys.stderr)
    last = period_model.RANGES - 1
    print(f"monotonic = {period_model.monotonic(*model)}")
    print(f"max_step_pct = {period_model.max_step_pct(*model):.4f}")
    print(f"freq_range0_code0_mhz = {model[0][0] / 1e6:.5f}")
    print(f"freq_range{last}_code63_mhz = {model[last][63] / 1e6:.5f}")

    # spread depth and spectrum at each check code, clock at half duty
    names = {("triangle", "fundamental"): "spread_reduction_db",
             ("pseudo_random", "fundamental"): "spread_reduction_random_db",
             ("triangle", "harmonic_25"): "spread_reduction_h25_db",
             ("pseudo_random", "harmonic_25"): "spread_reduction_random_h25_db"}
    with open(folder / "spread.csv", "w") as table:
        table.write("coarse,code,amplitude,dwell,depth_fast_pct,depth_slow_pct,"
                    + ",".join(f"{profile}_{band}_db" for profile, band in names) + "\n")
        for coarse, code in check_points():
            amplitude, dwell = spectrum.amplitude_dwell(coarse, code)
            periods = level_periods(blocks, cores, spread, coarse, code,
                                    range(period_model.CENTRE - amplitude, period_model.CENTRE + amplitude + 1))
            fast, slow = depths(periods, amplitude)
            reductions = spectrum.profile_reductions(periods, 0.5, amplitude, dwell)
            print(f"range {coarse} code {code}: A = {amplitude}, dwell {dwell}, ends {fast:+.3f} % and "
                  f"{-slow:+.3f} %, triangle {reductions['triangle']['rate_hz'] / 1e3:.2f} kHz "
                  f"{reductions['triangle']['fundamental_db']:.2f} dB, pseudo-random "
                  f"{reductions['pseudo_random']['fundamental_db']:.2f} dB", file=sys.stderr)
            print(f"spread_depth_pct = {fast:.4f}")
            print(f"spread_depth_pct = {slow:.4f}")
            for (profile, band), name in names.items():
                print(f"{name} = {reductions[profile][f'{band}_db']:.3f}")
            table.write(f"{coarse},{code},{amplitude},{dwell},{fast:.4f},{slow:.4f},"
                        + ",".join(f"{reductions[profile][f'{band}_db']:.3f}" for profile, band in names) + "\n")

    # level periods of the die that the search would trim, for the spectrum plot
    coarse = next((index for index, freqs in enumerate(model) if freqs[-1] <= TARGET_HZ), len(model) - 1)
    code = int(np.argmin(np.abs(model[coarse] - TARGET_HZ)))
    amplitude, dwell = spectrum.amplitude_dwell(coarse, code)
    periods = level_periods(blocks, cores, spread, coarse, code, range(period_model.LEVELS))
    with open(folder / "spread_levels.csv", "w") as table:
        table.write("coarse,code,amplitude,dwell,level,period_ns\n")
        for level, value in periods.items():
            table.write(f"{coarse},{code},{amplitude},{dwell},{level},{value * 1e9:.6f}\n")

    if options.no_transistors:
        return

    # whole circuit at the check codes, each record sized to its own period
    stops = records(options, model)
    benches = {}
    for point, stop in stops.items():
        settings = copy.copy(options)
        settings.stop = stop
        benches[point] = Bench(settings)
    slowest = max(stops, key=stops.get)
    print(f"slowest check point range {slowest[0]} code {slowest[1]}: model "
          f"{1e9 / model[slowest[0]][slowest[1]]:.1f} ns a period, record {stops[slowest] * 1e6:.2f} us",
          file=sys.stderr)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        measured = dict(zip(stops, pool.map(lambda point: benches[point].frequency(*point, temp, vdd), stops)))

    check_windows(measured, stops, options.start, options.periods)

    with open(folder / "transistors.csv", "w") as table:
        table.write("coarse,code,model_mhz,transistor_mhz,error_pct\n")
        for (coarse, code), freq in measured.items():
            error = measure.error_pct(model[coarse][code], freq)
            table.write(f"{coarse},{code},{model[coarse][code] / 1e6:.6f},{freq / 1e6:.6f},{error:.4f}\n")
            print(f"range {coarse} code {code}: model {model[coarse][code] / 1e6:.5f} MHz, "
                  f"transistors {freq / 1e6:.5f} MHz, error {error:+.3f} %", file=sys.stderr)
            print(f"error_pct = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, measure.MeasureError, period_model.ModelError, plates.PlateError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
