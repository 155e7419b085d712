# weyro

weyro is a trimmed 4 MHz relaxation oscillator hard macro for SKY130
(sky130A). It clocks the switching converter of a power-management chip, and
is trimmed in production to 4.000 MHz within 0.5% at 27 C, over a supply of
1.62 to 1.98 V and a temperature range of -40 to 125 C.

Equal mirrored currents charge and discharge a timing capacitor between a low
threshold VL and a high threshold VH. A V-to-I bias (five-transistor OTA,
nfet_01v8_lvt follower, resistor RB) sets IB = VREF/RB, and mirrored copies of
IB give the ramp currents and, through two grounded resistor legs, the
thresholds. IB cancels, so the frequency rests on the capacitor and the two
legs, whose resistor mix cancels their first-order temperature coefficient.
Two continuous-time comparators, biased from their own PTAT cores so that
their delay holds over temperature, set and reset a NAND latch, and an
inverter chain drives CLK. The timing capacitor is a drawn MIM array: four
9.64 um plates, a 6-bit binary bank of 2.40 um units, two coarse capacitors
of 62 bank units each and a 5-bit spread bank of the same units.
COARSE[1:0] (pins COARSE0 and COARSE1) is a thermometer code that selects one
of three overlapping trim ranges: 00 is range 0 (fastest), 01 range 1 and 11
range 2 (slowest). TRIM[5:0] selects the code within the range, and
`trim_search` finds both in production. SPREAD[4:0] rests at its centre, 16,
and in spread-spectrum mode `spread` sweeps it by about 3% either side
with a triangular or pseudo-random profile. Both sit in the digital block
`weyro_ctrl`.

```
VREF --> vtoi --PB--+--> thresholds --VL, VH--> cmp_low, cmp_high --LOWN, HIGHN--> latch
                    |                                 ^                              |
                    +--> ramp <----------UP-----------|------------------------------+
                          |                           |                              |
                        RAMP ------------------------+                           DN  v
                          |                                                     clkbuf --> CLK
                        core (drawn) <--B0..B5, BC0, BC1, S0..S4-- switches <-- TRIM[5:0], COARSE[1:0], SPREAD[4:0], PB
```

## Results

The table below gives the state of every binding row and of the project's own
rows, from one run of `signoff run signoff/weyro.toml` at the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff,
1.98 V, 125 C, passives low). The core is simulated from its extracted layout
(capacitance only) and every other block from its schematic. Rows marked
model come from the error-and-noise model, which takes its parameters from
block runs with the extracted core at the same corner. Rows with a
temperature or supply in their definition run at 27 C and 1.8 V at each
process corner. The pairing rows run the range and overlap decks at the six
pairings of tt, ss and ff with passives high and low, at 27 C and 1.8 V.
`doc/datasheet.rst` gives every figure at each corner and pairing.

| Row | Limit | Worst figure | Where | State |
|---|---|---|---|---|
| Trimmed frequency error | within 0.5% | +0.16% | tt | met |
| Range 0 code 0 above 4 MHz | at least 2% | 13.3% | ss_cold | met |
| Range 2 code 63 below 4 MHz | at least 2% | 12.7% | ff_hot | met |
| Drift, -40 to 125 C | within 3% | -1.24% | tt, 125 C | met |
| Supply, 1.62 and 1.98 V | within 1% | -0.73% | ss_cold, 1.62 V | met |
| Monotonic (model) | 1 | 1 | every corner | met |
| Largest step (model) | at most 0.8% | 0.62% | ss_cold | met |
| Supply current | at most 90 uA | 77.3 uA | tt | met |
| OTA loop phase margin | at least 55 deg | 65.7 deg | ff_hot | met |
| Frequency at range 0 code 32 | 3.4 to 4.6 MHz | 4.485 MHz | tt | met |
| Trim search done (co-simulation) | 1 | 1 | every corner | met |
| Error at the searched code | within 12.5% | +3.04% | tt | met |
| Start-up settling | at most 20 us | 8.7 us | ss_cold, 10 ns ramp | met |
| Model against transistors | within 0.5% | -0.19% | ss_cold | met |
| Range 0 code 0, 8 mismatch samples | at least 2% | 30.3% | tt | met |
| Range 2 code 63, 8 mismatch samples | at least 2% | 32.8% | tt | met |
| Logic bench, trim search (89 dies) and spread modulator | 0 failures | 0 | | met |
| Reset test of weyro_ctrl | 0 unknown outputs | 0 | | met |
| Flow: route violations | 0 | 0 | sky130hd | met |
| Flow on weyro_ctrl: setup and hold slack | at least 0 | 77.02 ns, 0.160 ns | slow, fast | met |
| Drift (stretch) | within 1% | -1.24% | tt, 125 C | missed |
| Period jitter (stretch, estimate from .noise) | at most 100 ps | 336 ps | ss_cold, range 2 code 63 | missed |
| Half the bracketing gap (own) | at most 0.5% | 0.27% | ss_cold | met |
| Half the gap plus the clock's move between the off plates' charges (own) | at most 0.5% | 0.27% | ss_cold | met |
| Overlap of adjacent ranges (own) | at least 0 | 0.40% | ff_hot | met |
| VL and VH at the trip (own) | within 1 mV | -0.41 mV | ff_hot | met |
| OTA output margin, 1.62 and 1.98 V (own) | at least 0.1 V | 0.16 V | ff_hot, 1.62 V | met |
| Loop DC gain, 1.62 and 1.98 V (own) | at least 40 dB | 37.6 dB | ff_hot, 1.62 V | missed, out of reach |
| cmp_high offset, -40 to 125 C (own) | within 1 mV | +0.38 mV | tt, 125 C | met |
| Range 0 code 0 at the six pairings (own) | at least 2% | 6.66% | ff, passives high | met |
| Range 2 code 63 at the six pairings (own) | at least 2% | 6.76% | ss, passives low | met |
| Overlap at the six pairings (own) | at least 0 | 0.37% | ss, passives low, ranges 0 and 1 | met |
| Locked-corner range less three sigmas (own goals) | at least 2% | 9.19% | ff_hot, range 2 code 63 | met |
| Pairing range less three sigmas (own goals) | at least 2% | 3.29% | ss, passives low, range 2 code 63 | met |
| Drift with the kit's, body's and commented heads (own, tt) | within 3% | -2.64% | commented heads, 125 C | met |
| Loop delay over temperature (own, sf and fs pairings) | within 1 ns | +1.93 ns | sf, passives high, code 0, 125 C | missed |
| Loop delay over supply (own, sf and fs pairings) | within 0.5 ns | +1.07 ns | sf, passives low, code 63, 1.62 V | missed |
| Spread depth, co-simulation (own) | 2.5 to 4% | 2.69% and 3.83% | ff_hot and ss_cold, range 0 code 0 | met |
| Spread sweep mean, co-simulation (own) | within 0.1% | +0.056% | ff_hot, range 0 code 0 | met |
| Spread depth (own, model) | 2.5 to 4% | 2.67% and 3.81% | ff_hot and ss_cold | met |
| Peak reduction, triangular, fundamental (own, model) | at least 10 dB | 10.30 dB | ff_hot | met |
| Peak reduction, pseudo-random, fundamental (stretch, model) | at least 10 dB | 6.86 dB | ss_cold | missed |
| Peak reduction at the 25th harmonic, both profiles (stretch, model) | at least 10 dB | 14.06 dB | ss_cold, pseudo-random | met |

The mismatch spread is 1.10% at range 0 code 0 and 1.16% at range 2 code 63
(sigma over mean of 30 samples at tt), and the goals charge three of these
sigmas against the worst margins. The run ends SIGNOFF OPEN, with the loop DC
gain row and the two loop-delay rows, each missed after three recorded
attempts, as its open items. The last two runs took 52 and 45 minutes of
`.ci/run` on a clean clone with 8 cores, against the aim of 30 and up from 27: the trimmed bench's
runs from the off plates' charges, the core's bank bench on a driven ramp
and the spread bench's longer record came in this change, and the share of
each was not measured. The
drawn core passes DRC in KLayout's and Magic's rules, matches its schematic in
LVS and is monotonic in capacitance, the charge of a driven ramp over the
oscillator's swing, over the three ranges and the spread codes at the three
corners (`signoff run signoff/core.toml`). The five
planted faults (two in circuits, one in the layout, one in the trim search
and one in the spread modulator) are each caught by their rows.
Rows that are not met are listed with their reasons in `signoff/pending`,
which CI prints. The runs at the corner crossings, the ten pairings and the
mismatch samples are recorded in `doc/crossings.rst`, from the circuit before
the off switches' gate level of design note 51; `make crossings` has not run
since.

## Use

The project needs `signoff`, the sign-off command installed on this machine
type, together with ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and
the sky130A PDK under `$PDK_ROOT`. The test command installs the Python
packages that the tools import (NumPy, pytest, klayout and matplotlib). Only
`SIGNOFF PASS`, the last line of a `signoff run`, means signed off.

The main job, the whole circuit at code 32 of range 0 at typical,
printing frequency and supply current:

    make osc

The tests (RTL search runs, pytest, the core's layout and both sign-off runs,
and the pending list):

    make check

`make model`, `make jitter`, `make logic` and `make flow` run the
error-and-noise model against the transistors, the jitter estimate, the
benches and reset test of `weyro_ctrl`, and the OpenROAD flow on
`weyro_ctrl` on their own (the first two at `CORNER`, tt by default).
`make spread` runs the spread modulator in co-simulation with the whole
circuit at `CORNER`. `make datasheet` redraws the datasheet's
plots from the last `signoff run signoff/weyro.toml`.

`make review` runs the design review's own checks outside CI: the comparator
delays and offsets and the bias operating point at the three corners, the bias
at tt and 1.62 V, dV at the six pairings of process and passives, and the trim
search over a spread of dies in Icarus. `make crossings` runs the block
benches at the corner crossings, the range, overlap, trimmed and cmp_delay
benches at the ten pairings of tt, ss, ff, sf and fs with passives high and
low, the trimmed bench with eight mismatch samples at five pairings, the
three head models at sf with passives high and the loop delay with eight
mismatch samples there (about 45 minutes on 7 cores, `CROSSINGS_JOBS`).
`make heads` runs the head-model bench of the sign-off run on its own.
`make layout` draws the core into `build/gds/core.gds` and `make
layout-picture` redraws `doc/core_layout.png`.

## Layout of the repository

| Folder | Content |
|---|---|
| cells | one SPICE subcircuit a block, and the top cell `weyro` |
| benches | ngspice decks, and `harness.inc` around the whole circuit |
| rtl | `weyro_ctrl` with the trim search (`trim_search`) and the spread modulator (`spread`), and their co-simulation wrappers |
| flow | the OpenROAD flow's configuration and constraints for `weyro_ctrl` |
| tools | measurement code, the trimmed, model and spread benches, the model's equation and spectrum, logic and flow scripts, plots |
| layout | the klayout.db script that draws the core, and its picture |
| tests | pytest tests, Icarus benches, test inputs and planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | datasheet and its plots, design review, design notes, crossing runs |
