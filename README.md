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
Two continuous-time comparators set and reset a NAND latch, and an inverter
chain drives CLK. A 6-bit binary bank of MIM capacitors trims the frequency.

```
VREF --> vtoi --PB--+--> thresholds --VL, VH--> cmp_low, cmp_high --LOWN, HIGHN--> latch
                    |                                 ^                              |
                    +--> ramp <----------UP-----------|------------------------------+
                          |                           |                              |
                        RAMP ------------------------+                           DN  v
                          |                                                     clkbuf --> CLK
TRIM[5:0] ------------> core
```

## Results

The table below gives the state of every binding row. All figures come from
the schematic (no layout is drawn yet), from one run of
`signoff run signoff/weyro.toml` at the corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 125 C, passives low).
Rows with a temperature or supply in their definition run at 27 C and 1.8 V
at each process corner.

| Row | Limit | Worst figure | Where | State |
|---|---|---|---|---|
| Trimmed frequency error | within 0.5% | -0.22% | tt (code 23) | met |
| Code 0 above 4 MHz | at least 2% | 5.0% | ss_cold | met |
| Code 63 below 4 MHz | at least 2% | 4.7% | ff_hot | met |
| Drift, -40 to 125 C | within 3% | +1.82% | ff_hot | met |
| Supply, 1.62 and 1.98 V | within 1% | -0.85% | ss_cold | met |
| Monotonic, largest step (model) | 1, at most 0.8% | | | model not built |
| Supply current | at most 90 uA | 78.2 uA | tt | met |
| OTA loop phase margin | at least 55 deg | 86.4 deg | tt | met |
| Frequency at code 32 | 3.4 to 4.6 MHz | 3.67 MHz | tt | met |
| Trim search done (co-simulation) | 1 | 1 | every corner | met |
| Error at the searched code | within 12.5% | +3.8% | tt | met |
| Start-up settling | at most 20 us | 3.1 us | ss_cold | met |
| Model agreement | within 0.5% | | | model not built |
| Range, 8 mismatch samples | at least 2% | 19.0% (code 0) | tt | met |
| Logic bench, reset, flow | | | | not built |
| Half the bracketing gap (own row) | at most 0.5% | 0.63% | ss_cold | missed |
| Range less three mismatch sigmas (own goals) | at least 2% | -5.8% | ff_hot | missed |
| Drift (stretch) | within 1% | +1.82% | ff_hot | missed |
| Period jitter (stretch) | at most 100 ps | | | not built |

Rows that are not met or not built yet are listed with their reasons in
`signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on this machine
type, together with ngspice 45, Icarus Verilog 13, Python 3.11 with NumPy, and
the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of a
`signoff run`, means signed off.

The main job, the whole circuit at code 32 at typical, printing frequency and
supply current:

    make osc

The tests (RTL search-rate runs, pytest, the whole sign-off run, and the
pending list):

    make check

`make review` runs the design review's own checks outside CI: the comparator
delays and offsets and the bias operating point at the three corners, the bias
at tt and 1.62 V, dV at the six pairings of process and passives, and the trim
search at oscillator rates of 2.9 to 8.5 MHz in Icarus.

## Layout of the repository

| Folder | Content |
|---|---|
| cells | one SPICE subcircuit a block, and the top cell `weyro` |
| benches | ngspice decks, and `harness.inc` around the whole circuit |
| rtl | the trim search (`trim_search`) and its co-simulation wrapper |
| tools | measurement code, the trimmed bench, pairing runs |
| tests | pytest tests, Icarus benches, test inputs and planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
