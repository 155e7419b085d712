# ---------------------------------------------------------------------------
# plates.py                  the trimmed clock with the off plates' charge
# ---------------------------------------------------------------------------
# The bottom plate of every switched-off unit floats on its switch, so the
# clock at a code may rest on the charge that the plate holds. A chip meets
# three charges:
#
#   power_up    the operating point with RAMP at 0 V, as after a power-up
#   switch_off  the operating point with RAMP held just below VL, as for a
#               unit switched off at the bottom of the ramp
#   settled     the level that the plates reach in a long run of the core and
#               switches alone at the trim temperature, RAMP driven over its
#               span at 4 MHz
#
# The whole circuit starts from each charge at the kept code, and its clock is
# read after the start-up time of the startup row, so a charge that lives
# longer than the start-up moves the figure.

import measure
import period_model

PLATES = ("b0", "b1", "b2", "b3", "b4", "b5", "bc0", "bc1", "s0", "s1", "s2", "s3", "s4")
CHARGES = ("power_up", "switch_off", "settled")

PERIOD      = 250e-9           # RAMP driven over its span at 4 MHz
RUN_PERIODS = 160              # 40 us of the core and switches a run
RUN_STEP    = 2e-9             # largest step of those runs
SETTLED_V   = 0.2e-3           # no plate moves more than this over a whole run
MOST_RUNS   = 250              # 10 ms at most, or the bench fails
BELOW_VL    = 0.01             # the switch-off hold, below VL
ABOVE_VL    = 0.005            # the settled start, just above VL
WINDOW      = (20e-6, 26e-6)   # after the startup row's 20 us
STEP        = 0.5e-9           # trap; halving it moves the clock by < 0.02%


class PlateError(Exception):
    pass


def values(log, prefix, names):
    """NAME = VALUE lines behind prefix in an ngspice log, each name once."""
    try:
        return measure.log_values(log, prefix, names)
    except measure.MeasureError as error:
        raise PlateError(str(error)) from None


def range_pins(vdd, coarse):
    """alter lines of model_bank.inc's range pins (a low input sets a pin)."""
    return [f"alter vtinc{index} dc = {vdd * (coarse <= index):g}" for index in range(period_model.RANGES - 1)]


def trim_pins(vdd, code):
    return [f"alter vtin{bit} dc = {vdd * (1 - ((code >> bit) & 1)):g}" for bit in range(period_model.BITS)]


def spread_pins(vdd, level):
    return [f"alter vtsp{bit} dc = {vdd * (1 - ((level >> bit) & 1)):g}" for bit in range(period_model.SPREAD)]


def pins(vdd, coarse, code, spread=16):
    """alter lines of every pin source of model_bank.inc at one range, code
    and spread code."""
    return range_pins(vdd, coarse) + trim_pins(vdd, code) + spread_pins(vdd, spread)


def settle(run, vdd, coarse, code, vl, vh, model_bank, spread=16):
    """Plate voltages at the bottom of the ramp, {plate: V}, once no plate
    moves by more than SETTLED_V over a whole run of the core and switches
    alone (model_bank.inc) at one code and spread code, RAMP driven between
    vl and vh at 4 MHz, and the number of runs. Each run starts where the
    last one ended, the first from the operating point at the bottom of the
    ramp. run(name, title, body) runs a deck body after the header, netlist
    and kit cells and returns its log."""
    span = RUN_PERIODS * PERIOD
    last = None
    for index in range(MOST_RUNS):
        body = [f".include {model_bank}",
                f"vramp ramp 0 pwl(0 {vl:.6f} {PERIOD / 2:.6e} {vh:.6f} {PERIOD:.6e} {vl:.6f}) r=0",
                # The default charge tolerance lets the step collapse where a
                # plate's channel turns on at the bottom of the ramp.
                ".options method=gear chgtol=1e-15"]
        if last is not None:
            body.append(".ic " + " ".join(f"v({name})={last[name]:.6f}" for name in PLATES))
        body += [".control", "set num_threads=1", *pins(vdd, coarse, code, spread),
                 f"tran {RUN_STEP:g} {span + 10 * RUN_STEP:.6e} 0 {RUN_STEP:g}"]
        body += [f"meas tran {name} find v({name}) at={span:.6e}" for name in PLATES]
        body += [f'echo "plates: {name} = $&{name}"' for name in PLATES]
        body += [".endc"]
        log = run(f"plates_r{coarse}c{code:02d}_settle",
                  f"weyro plates: core and switches alone, run {index}", body)
        now = values(log, "plates:", PLATES)
        if last is not None and measure.plates_moved(last, now) < SETTLED_V:
            return now, index + 1
        last = now
    raise PlateError(f"the plates still move by more than {SETTLED_V * 1e3:g} mV a run "
                     f"after {MOST_RUNS} runs of {span * 1e6:g} us")


class Plates:
    """The three charges' starts of the whole circuit, for the trimmed bench."""

    def __init__(self, bench, run_ngspice, conditioned_header):
        self.bench = bench
        self.run_ngspice = run_ngspice
        self.conditioned_header = conditioned_header

    def deck_run(self, name, temp, vdd, lines):
        run = self.bench.folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "header.spice").write_text(self.conditioned_header(self.bench.header, temp, vdd))
        (run / "deck.spice").write_text("\n".join(lines + [".end", ""]))
        return self.run_ngspice(run, "deck.spice", self.bench.options.timeout)

    def thresholds(self, coarse, code, temp, vdd):
        """VL and VH of the whole circuit at its operating point."""
        lines = self.bench.includes(f"* weyro plates: thresholds at range {coarse} code {code}")
        lines += [f".param code={code}", f".param coarse={coarse}",
                  "vsupply vdd 0 {vdd}", "vbench vddb 0 {vdd}",
                  ".ic v(xdut.ramp)=0.2",
                  f".include {self.bench.harness}",
                  ".control", "set num_threads=1", "op",
                  'echo "plates: vl = $&v(xdut.vl)"', 'echo "plates: vh = $&v(xdut.vh)"',
                  ".endc"]
        log = self.deck_run(f"plates_r{coarse}c{code:02d}_op", temp, vdd, lines)
        found = values(log, "plates:", ["vl", "vh"])
        if not 0 < found["vl"] < found["vh"] < vdd:
            raise PlateError(f"thresholds VL {found['vl']:.3f} V and VH {found['vh']:.3f} V out of order")
        return found["vl"], found["vh"]

    def starts(self, coarse, code, temp, vdd):
        """.ic line of each charge, the settled plates and the runs that
        settled them."""
        bench = self.bench
        vl, vh = self.thresholds(coarse, code, temp, vdd)

        def run(name, title, body):
            lines = [f"* {title}", ".include header.spice", f".include {bench.netlist}"]
            if bench.cells:
                lines.append(f".include {bench.cells}")
            return self.deck_run(name, temp, vdd, lines + body)

        plates, runs = settle(run, vdd, coarse, code, vl, vh, bench.model_bank)
        settled = " ".join(f"v(xdut.{name})={plates[name]:.6f}" for name in PLATES)
        return {"power_up": ".ic v(xdut.ramp)=0",
                "switch_off": f".ic v(xdut.ramp)={vl - BELOW_VL:.6f}",
                "settled": f".ic v(xdut.ramp)={vl + ABOVE_VL:.6f} {settled}"}, plates, runs
