#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py                   model bench, block runs and whole-circuit check
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import period_model
from netlist import NetlistError, kit_cells
from trimmed import Bench, BenchError, environment, run_ngspice

CHECK_CODES = (0, 31, 32, 63)
DELAY_WINDOW = 2e-9
TOP_CELL = Path("cells/weyro.spice")
DC_NODES = ("vl", "vh", "b0", "b1", "b2", "b3", "b4", "b5", "bc")
SWITCH_CURRENT = 1e-6
SWING_CAP = 2.3e-12                  # core near the middle code, sets the swing slope


def arguments():
    parser = argparse.ArgumentParser(description="weyro error-and-noise model against the transistors")
    parser.add_argument("--top",     default=str(TOP_CELL))
    parser.add_argument("--harness", default="benches/harness.inc")
    parser.add_argument("--clock",   default="clk")
    parser.add_argument("--start",   type=float, default=4e-6, help="whole-circuit window start (s)")
    parser.add_argument("--stop",    type=float, default=10e-6, help="whole-circuit stop (s)")
    parser.add_argument("--step",    type=float, default=1e-9, help="whole-circuit largest step (s)")
    parser.add_argument("--jobs",    type=int, default=2, help="parallel whole-circuit runs")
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
    values = {}
    for match in re.finditer(rf"^{re.escape(prefix)}\s+(\w+)\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE):
        name, text = match.groups()
        if name in values:
            raise BenchError(f"{prefix} {name} printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{prefix} {name} = {text!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"{prefix} {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{prefix} lacks {', '.join(missing)}")
    return values


class BlockRuns:

    def __init__(self, folder, header, netlist, top, timeout):
        self.folder = folder
        self.timeout = timeout
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.loads = wire_loads(top)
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

    def bank(self, coarse, vdd, v_low, v_high, slope):
        """Core capacitance at every code of one range, rising and falling,
        from the charge that moves RAMP between the thresholds."""
        corners, rise, fall = period_model.swing(v_low, v_high, slope)
        points = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in corners)
        lines = [".include benches/model_bank.inc",
                 f"vramp ramp 0 pwl({points})",
                 ".options method=gear",
                 ".control",
                 "set num_threads=1",
                 f"alter vtinc dc = {vdd * (1 - coarse):g}"]
        for code in range(period_model.CODES):
            lines += [f"alter vtin{bit} dc = {vdd * (1 - ((code >> bit) & 1)):g}"
                      for bit in range(period_model.BITS)]
            lines += [f"tran 0.2n {corners[-1][0]:.6e} 0 0.2n",
                      f"meas tran q_up integ i(vramp) from={rise[0]:.6e} to={rise[1]:.6e}",
                      f"meas tran q_down integ i(vramp) from={fall[0]:.6e} to={fall[1]:.6e}",
                      f'echo "model_bank: q_up_{code} = $&q_up"',
                      f'echo "model_bank: q_down_{code} = $&q_down"',
                      "destroy all"]
        lines.append(".endc")
        _, log = self.run(f"bank{coarse}", f"model: core on the swing, range {coarse}", lines)
        names = [f"q_{side}_{code}" for code in range(period_model.CODES) for side in ("up", "down")]
        values = parse_values(log, "model_bank:", names)
        swing = v_high - v_low
        caps_up = np.array([-values[f"q_up_{code}"] / swing for code in range(period_model.CODES)])
        caps_down = np.array([values[f"q_down_{code}"] / swing for code in range(period_model.CODES)])
        return caps_up, caps_down

    def direct_current(self):
        run, log = self.run("dc", "model: thresholds, ramp currents and switch drops",
                            [".include benches/model_blocks.inc", *self.loads,
                             ".include benches/model_dc.inc"])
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

    def delay(self, index, cap, charge, discharge, v_low, v_high):
        corners = period_model.excursion(v_low, v_high, cap, charge, discharge)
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
                 f"tran 0.02n {corners[-1][0]:.6e} 0 0.02n",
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

    # core on the swing, then the load at the middle code's slopes
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ranges = [pool.submit(runs.bank, coarse, vdd, v_low, v_high, i_charge / SWING_CAP)
                  for coarse in (0, 1)]
        (fast_up, fast_down), (slow_up, slow_down) = [future.result() for future in ranges]
    fast = 0.5 * (fast_up + fast_down)
    slow = 0.5 * (slow_up + slow_down)

    slope_up = i_charge / fast[32]
    slope_down = i_discharge / fast[32]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        up = pool.submit(runs.load, 1, v_low - 0.15, v_high + 0.05, slope_up)
        down = pool.submit(runs.load, 0, v_high + 0.15, v_low - 0.05, slope_down)
        (time_up, (ramp_up, current_up)), (time_down, (ramp_down, current_down)) = up.result(), down.result()
    load_charge = period_model.load_time(time_up, ramp_up, current_up, voltage, charge, v_low, v_high)
    load_discharge = period_model.load_time(time_down, ramp_down, current_down, voltage, -discharge,
                                            v_low, v_high)

    caps = sorted({fast[code] for code in CHECK_CODES} | {slow[code] for code in CHECK_CODES})
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        delays = list(pool.map(lambda item: runs.delay(item[0], item[1], i_charge, i_discharge,
                                                       v_low, v_high), enumerate(caps)))

    resistance = np.array([values[f"v_{node}"] for node in DC_NODES[2:]]) / SWITCH_CURRENT
    blocks = period_model.Blocks(
        v_low=v_low, v_high=v_high, ramp_voltage=voltage,
        charge_current=charge, discharge_current=discharge,
        load_charge=load_charge, load_discharge=load_discharge,
        delay_cap=np.array(caps), delay_high=np.array([d[0] for d in delays]),
        delay_low=np.array([d[1] for d in delays]),
        kick_high=np.array([d[2] for d in delays]), kick_low=np.array([d[3] for d in delays]),
        bit_cap=period_model.bit_caps(fast, slow[0] - fast[0]),
        switch_resistance=resistance)
    try:
        blocks.check()
    except period_model.ModelError as error:
        raise BenchError(f"block results: {error}") from None
    return blocks, {0: (fast_up, fast_down), 1: (slow_up, slow_down)}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    options = arguments()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)

    runs = BlockRuns(folder, header, netlist, options.top, options.timeout)
    blocks, cores = blocks_at_corner(runs, options.jobs, vdd)
    model = {coarse: period_model.frequencies(blocks, *cores[coarse], coarse) for coarse in (0, 1)}

    with open(folder / "model.csv", "w") as table:
        table.write("coarse,code,core_up_pf,core_down_pf,freq_mhz\n")
        for coarse, (caps_up, caps_down) in cores.items():
            for code in range(period_model.CODES):
                table.write(f"{coarse},{code},{caps_up[code] * 1e12:.6f},{caps_down[code] * 1e12:.6f},"
                            f"{model[coarse][code] / 1e6:.6f}\n")

    print(f"VL {blocks.v_low:.5f} V, VH {blocks.v_high:.5f} V, load adds {blocks.load_charge * 1e9:.3f} ns "
          f"rising and {blocks.load_discharge * 1e9:.3f} ns falling", file=sys.stderr)
    for index, cap in enumerate(blocks.delay_cap):
        print(f"delay at {cap * 1e12:.4f} pF: high {blocks.delay_high[index] * 1e9:.3f} ns, "
              f"low {blocks.delay_low[index] * 1e9:.3f} ns, kick high {blocks.kick_high[index] * 1e15:.2f} fC, "
              f"low {blocks.kick_low[index] * 1e15:.2f} fC", file=sys.stderr)
    print(f"monotonic = {period_model.monotonic(model[0], model[1])}")
    print(f"max_step_pct = {period_model.max_step_pct(model[0], model[1]):.4f}")
    print(f"freq_fast0_mhz = {model[0][0] / 1e6:.5f}")
    print(f"freq_slow63_mhz = {model[1][63] / 1e6:.5f}")
    if options.no_transistors:
        return

    bench = Bench(options)
    points = [(coarse, code) for coarse in (0, 1) for code in CHECK_CODES]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        measured = list(pool.map(lambda point: bench.frequency(point[0], point[1], temp, vdd), points))

    with open(folder / "transistors.csv", "w") as table:
        table.write("coarse,code,model_mhz,transistor_mhz,error_pct\n")
        for (coarse, code), freq in zip(points, measured):
            error = measure.error_pct(model[coarse][code], freq)
            table.write(f"{coarse},{code},{model[coarse][code] / 1e6:.6f},{freq / 1e6:.6f},{error:.4f}\n")
            print(f"range {coarse} code {code}: model {model[coarse][code] / 1e6:.5f} MHz, "
                  f"transistors {freq / 1e6:.5f} MHz", file=sys.stderr)
            print(f"error_pct = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, measure.MeasureError, period_model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
