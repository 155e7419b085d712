.. ---------------------------------------------------------------------------
.. crossings.rst            block benches at the corner crossings
.. ---------------------------------------------------------------------------

======================
weyro corner crossings
======================

The locked corners pair slow transistors with high passives at -40 C and
1.62 V, and fast transistors with low passives at 125 C and 1.98 V. A real
die can sit at any pairing of process and passives, because the two come from
separate steps. The figures below come from one run of ``make crossings``
(tools/crossings.py through tools/pairing_run.py) on the three-range design
with 11.80 um plates. It runs the blocks' shortest benches at the crossings
that the specification's ranges allow, the range and overlap benches at the
six pairings of tt, ss and ff with passives high and low, and the trimmed
bench at the same six pairings. The core is simulated from its extraction
(``signoff extract``) and every other block from its schematic. All 48 runs
finished. The range and overlap figures at the six pairings are also a CI
figure, through the pairing bench of ``signoff run signoff/weyro.toml``,
which gave the same values.

1. Blocks at the crossings
==========================

The following table gives the main figure of each block bench at each
crossing. The delay sum is taken at the ramp slope of a 2.1 pF core, and the
trip errors are the worst of four crossings at code 0 of the fastest range
and code 63 of the slowest.

.. list-table::
   :header-rows: 1

   * - Process, passives, temperature, supply
     - OTA margin (V)
     - Loop gain (dB), phase margin (deg)
     - Delay sum (ns), cmp_high offset (mV)
     - VL, VH at the trip (mV)
     - osc at code 32 of range 0 (MHz, uA)
   * - ss, nominal, -40 C, 1.62 V
     - 0.32
     - 44.9, 70.4
     - 16.4, -0.03
     - -0.06, +0.25
     - 4.52, 78.3
   * - ff, nominal, 125 C, 1.62 V
     - 0.16
     - 38.3, 69.3
     - 19.3, -0.58
     - -0.33, +0.29
     - 4.30, 85.0
   * - ss, low, 27 C, 1.8 V
     - 0.33
     - 44.9, 64.5
     - 14.8, +0.01
     - -0.24, +0.30
     - 5.89, 102.0
   * - ff, high, 27 C, 1.8 V
     - 0.24
     - 42.8, 71.3
     - 19.3, -0.19
     - -0.10, +0.21
     - 3.60, 70.5
   * - ss, low, -40 C, 1.62 V
     - 0.32
     - 44.9, 68.1
     - 15.6, -0.02
     - -0.13, +0.27
     - 5.77, 92.5
   * - ff, high, 125 C, 1.62 V
     - 0.17
     - 38.8, 71.6
     - 20.6, -0.67
     - -0.23, +0.23
     - 3.56, 74.1

Every block keeps working at every crossing. The loop gain at ff and 125 C
with 1.62 V (38.3 and 38.8 dB) misses the own row of 40 dB as it does at
ff_hot, and is listed with it in the pending list. The supply current with low
passives is above the 90 uA of the specification, which is stated at typical
only (102.0 uA at ss with passives low, 27 C).

2. Range at the six pairings
============================

The following table gives the range and overlap benches at 27 C and 1.8 V for
each pairing of process and passives. The locked corners ss_cold and ff_hot
run as ss with passives high and ff with passives low. Each overlap is the
code 0 of a range against code 63 (the search's probe code) of the range
below.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - Range 0 code 0 (MHz), margin (%)
     - Range 2 code 63 (MHz), margin (%)
     - Overlap 0 to 1, 1 to 2 (%)
   * - tt, high
     - 4.386, 9.66
     - 2.128, 46.8
     - 1.26, 1.11
   * - tt, low
     - 6.590, 64.8
     - 3.641, 8.98
     - 1.02, 0.96
   * - ss, high
     - 4.484, 12.1
     - 2.181, 45.5
     - 1.26, 1.11
   * - ss, low
     - 6.725, 68.1
     - 3.728, 6.80
     - 1.01, 0.97
   * - ff, high
     - 4.278, 6.96
     - 2.072, 48.2
     - 1.27, 1.11
   * - ff, low
     - 6.434, 60.8
     - 3.547, 11.3
     - 1.02, 0.97

The worst margins are 6.96% (range 0 code 0, ff with passives high) and 6.80%
(range 2 code 63, ss with passives low), and the worst overlap is 0.96%. With
the 30-sample mismatch spread of the sign-off run (1.24% at code 0 and 1.20% at code
63, sigma over mean at tt), three sigmas leave 3.25% and 3.19%, so every
pairing keeps 2% of margin on a die three sigmas from its mean. The two
pairings that missed the 2% margin with two ranges (1.4% and 1.0%) are now
covered.

3. Trimmed bench at the six pairings
====================================

The following table gives the trimmed bench at each pairing: the range and
code kept by the search's rule and bisection at 27 C and 1.8 V, the error
against 4.000 MHz, half the bracketing gap, the worst drift over -40, 0, 85
and 125 C, and the frequency at 1.62 and 1.98 V against 1.8 V.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - Range, code
     - Error (%)
     - Half step (%)
     - Drift, worst (%)
     - Supply at 1.62, 1.98 V (%)
   * - tt, high
     - 0, 16
     - +0.19
     - 0.26
     - -1.20 at 125 C
     - -0.48, +0.35
   * - tt, low
     - 2, 26
     - -0.01
     - 0.14
     - -0.89 at 125 C
     - -0.43, +0.25
   * - ss, high
     - 0, 21
     - -0.17
     - 0.26
     - -1.12 at 125 C
     - -0.67, +0.42
   * - ss, low
     - 2, 35
     - -0.03
     - 0.12
     - -0.72 at 125 C
     - -0.80, +0.34
   * - ff, high
     - 0, 12
     - -0.14
     - 0.28
     - -1.12 at 125 C
     - -0.38, +0.28
   * - ff, low
     - 2, 16
     - +0.12
     - 0.14
     - -1.00 at 125 C
     - -0.30, +0.20

The trimmed error, half step, drift and supply rows of the specification hold
at every pairing. The supply row, which the two-range design missed at ss with
passives low (-1.22% at 1.62 V), now reads -0.80% there; design note 34 gives
the cause and the repair. The drift stretch row (1%) is missed at 125 C at
four pairings, by up to 0.20%, and is listed in the pending list.
