#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trimmed.py                 trim search, drift and supply bench
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import plates
from netlist import NetlistError, kit_cells

TARGET_HZ    = 4.0e6
PROBE        = 63
TRIM_TEMP    = 27
TRIM_VDD     = 1.8
TEMPERATURES = (-40, 0, 85, 125)
SUPPLIES     = (1.62, 1.98)

FAILURES  = re.compile(r"^\s*error.*$|^.*simulation\(s\) aborted.*$|^.*timestep too small.*$",
                       re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="weyro trim search with drift and supply runs")
    parser.add_argument("--top",     default="cells/weyro.spice")
    parser.add_argument("--harness", default="benches/harness.inc")
    parser.add_argument("--clock",   default="clk", help="clock node of the harness")
    parser.add_argument("--start",   type=float, default=4e-6, help="window start (s)")
    parser.add_argument("--stop",    type=float, default=10e-6, help="transient stop and window end (s)")
    parser.add_argument("--step",    type=float, default=1e-9, help="largest time step (s)")
    parser.add_argument("--jobs",    type=int, default=2, help="parallel runs after the search")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds for one ngspice run")
    parser.add_argument("--no-plates", action="store_true",
                        help="leave out the runs from each charge of the off plates")
    return parser.parse_args()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

def conditioned_header(text, temp, vdd):
    """Replace the header's own temperature and supply with a run's values.

    The lines are replaced rather than overridden later in the deck, so a run
    never depends on which of two .temp cards ngspice honours.
    """
    for pattern, line in ((r"^\.temp\s+\S+\s*$", f".temp {temp}"),
                          (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}")):
        text, count = re.subn(pattern, line, text, flags=re.IGNORECASE | re.MULTILINE)
        if count != 1:
            raise BenchError(f"header holds {count} lines matching {pattern!r}, expected 1")
    return text


# ---------------------------------------------------------------------------
# ngspice in a run folder
# ---------------------------------------------------------------------------

def run_ngspice(run, deck, timeout):
    """Run deck in folder run, one thread, and return its log. A non-zero
    exit or an error line in the log fails the run."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", deck], cwd=run, env=env,
                                timeout=timeout, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{run.name}: ngspice ran past {timeout:g} s") from None
    log_path = run / "ngspice.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    failure = FAILURES.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise BenchError(f"{run.name}: ngspice failed ({reason}), see {log_path}")
    return log


# ---------------------------------------------------------------------------
# One transient run
# ---------------------------------------------------------------------------

class Bench:

    def __init__(self, options):
        self.options = options
        self.folder = Path(environment("SIGNOFF_DIR")).resolve()
        self.header = Path(environment("SIGNOFF_HEADER")).read_text()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.top = Path(options.top).resolve()
        self.harness = Path(options.harness).resolve()
        self.model_bank = Path(__file__).resolve().parent.parent / "benches" / "model_bank.inc"
        self.plates_start = Path(__file__).resolve().parent.parent / "benches" / "plates.inc"
        for path in (self.netlist, self.top, self.harness, self.model_bank, self.plates_start):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

        cells = kit_cells([path.read_text() for path in
                           (self.netlist, self.top, self.harness, self.model_bank)])
        self.cells = None
        if cells:
            self.cells = self.folder / "kit_cells.spice"
            self.cells.write_text(cells)

    def includes(self, title):
        """Title line, then the header, netlist, kit cells and top cell."""
        lines = [title, ".include header.spice", f".include {self.netlist}"]
        if self.cells:
            lines.append(f".include {self.cells}")
        return lines + [f".include {self.top}"]

    def deck(self, coarse, code, temp, vdd, ic=None, method="gear", step=None, stop=None):
        """The whole circuit at one code; ic starts it, by default with RAMP
        below VL and the off plates just below their settled level."""
        options = self.options
        ic = ic or f".include {self.plates_start}"
        step = options.step if step is None else step
        stop = options.stop if stop is None else stop
        lines = self.includes(f"* weyro trimmed bench, range {coarse} code {code} at {temp} C and {vdd} V")
        lines += ["",
                  f".param code={code}",
                  f".param coarse={coarse}",
                  "vsupply vdd 0 {vdd}",
                  "vbench vddb 0 {vdd}",
                  f".options method={method}",
                  ic,
                  f".include {self.harness}",
                  "",
                  ".control",
                  "set num_threads=1",
                  "set numdgt=15",
                  f"save v({options.clock})",
                  f"tran {step:g} {stop:g} 0 {step:g}",
                  f"wrdata clock.txt v({options.clock})",
                  "quit",
                  ".endc",
                  ".end",
                  ""]
        return "\n".join(lines)

    def frequency(self, coarse, code, temp, vdd, name=None, window=None, **deck):
        """Mean clock frequency over the window (start, stop) of one run; deck
        holds deck()'s keywords for the run's start and integration."""
        options = self.options
        start, stop = window or (options.start, options.stop)
        run = self.folder / (name or f"range{coarse}_code{code:02d}_{temp}C_{vdd}V")
        run.mkdir(parents=True, exist_ok=True)
        (run / "header.spice").write_text(conditioned_header(self.header, temp, vdd))
        (run / "trimmed.spice").write_text(self.deck(coarse, code, temp, vdd, stop=stop, **deck))
        waveform = run / "clock.txt"
        waveform.unlink(missing_ok=True)

        run_ngspice(run, "trimmed.spice", options.timeout)

        try:
            time, (clock,) = measure.read_wrdata(waveform, count=1)
            edges = measure.window_edges(measure.rising_edges(time, clock, vdd / 2), start, stop)
        except measure.MeasureError as error:
            raise BenchError(f"{run.name}: {error}") from None
        freq = measure.mean_frequency(edges)

        # A clock still drifting in the window biases every figure, so flag it.
        half = len(edges) // 2
        if half >= 2:
            early = measure.mean_frequency(edges[:half + 1])
            late = measure.mean_frequency(edges[half:])
            if abs(measure.error_pct(early, late)) > 0.1:
                print(f"warning: {run.name} drifts {measure.error_pct(early, late):+.3f} % "
                      f"across the window", file=sys.stderr)

        print(f"{run.name}: {freq / 1e6:.5f} MHz", file=sys.stderr)
        return freq


# ---------------------------------------------------------------------------
# Search, then temperature and supply at the kept code
# ---------------------------------------------------------------------------

def main():
    options = arguments()
    bench = Bench(options)
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}", file=sys.stderr)

    # range by the search's own rule, then the fine code on the transistors
    coarse, probes = measure.search_range(
        lambda chosen: bench.frequency(chosen, PROBE, TRIM_TEMP, TRIM_VDD), TARGET_HZ)
    known = {PROBE: probes[coarse]}

    def fine(code):
        if code not in known:
            known[code] = bench.frequency(coarse, code, TRIM_TEMP, TRIM_VDD)
        return known[code]

    trim = measure.bisect_trim(fine, TARGET_HZ)
    if not trim.in_range:
        print(f"warning: 4.000 MHz lies outside codes 0 to 63 of range {coarse}, "
              f"code {trim.code} kept", file=sys.stderr)

    # the kept code from each charge of the off plates, read after the start-up
    if options.no_plates:
        starts, settled, settle_runs = {}, {}, 0
    else:
        starts, settled, settle_runs = plates.Plates(bench, run_ngspice, conditioned_header).starts(
            coarse, trim.code, TRIM_TEMP, TRIM_VDD)

    def charged(charge):
        return bench.frequency(coarse, trim.code, TRIM_TEMP, TRIM_VDD, name=f"plates_{charge}",
                               window=plates.WINDOW, ic=starts[charge], method="trap",
                               step=plates.STEP)

    conditions = [(temp, TRIM_VDD) for temp in TEMPERATURES] + [(TRIM_TEMP, vdd) for vdd in SUPPLIES]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(bench.frequency, coarse, trim.code, temp, vdd) for temp, vdd in conditions]
        charge_futures = [pool.submit(charged, charge) for charge in starts]
        errors = []
        results = {}
        charges = {}
        for condition, future in zip(conditions, futures):
            try:
                results[condition] = future.result()
            except BenchError as error:
                errors.append(str(error))
        for charge, future in zip(starts, charge_futures):
            try:
                charges[charge] = future.result()
            except BenchError as error:
                errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))

    with open(bench.folder / "trimmed.csv", "w") as table:
        table.write("coarse,code,temp_c,vdd_v,freq_hz\n")
        for chosen, freq in probes.items():
            table.write(f"{chosen},{PROBE},{TRIM_TEMP},{TRIM_VDD},{freq:.6e}\n")
        for code, freq in trim.calls:
            table.write(f"{coarse},{code},{TRIM_TEMP},{TRIM_VDD},{freq:.6e}\n")
        for (temp, vdd), freq in results.items():
            table.write(f"{coarse},{trim.code},{temp},{vdd},{freq:.6e}\n")

    for chosen, freq in probes.items():
        print(f"probe{chosen}_mhz = {freq / 1e6:.5f}")
    print(f"coarse = {coarse}")
    print(f"code = {trim.code}")
    print(f"freq_mhz = {trim.freq / 1e6:.5f}")
    print(f"freq_error_pct = {measure.error_pct(trim.freq, TARGET_HZ):.4f}")
    if trim.bracket is not None:
        print(f"half_step_pct = {measure.half_step_pct(trim, TARGET_HZ):.4f}")
    for temp in TEMPERATURES:
        print(f"drift_pct = {measure.error_pct(results[(temp, TRIM_VDD)], trim.freq):.4f}")
    for vdd in SUPPLIES:
        print(f"supply_dev_pct = {measure.error_pct(results[(TRIM_TEMP, vdd)], trim.freq):.4f}")
    if options.no_plates:
        return
    print(f"plate_settle_runs = {settle_runs}")
    for name in ("b5", "bc0", "bc1", "s4"):
        print(f"plate_{name}_v = {settled[name]:.4f}")
    for charge in plates.CHARGES:
        print(f"charge_{charge}_pct = {measure.error_pct(charges[charge], TARGET_HZ):.4f}")
    if trim.bracket is not None:
        print(f"plate_error_pct = {measure.charge_error_pct(trim, charges, TARGET_HZ):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, measure.MeasureError, plates.PlateError, OSError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        sys.exit(1)
