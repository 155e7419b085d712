.. ---------------------------------------------------------------------------
.. crossings.rst            corner crossings, pairings and mismatch samples
.. ---------------------------------------------------------------------------

======================
weyro corner crossings
======================

The locked corners pair slow transistors with high passives at -40 C and
1.62 V, and fast transistors with low passives at 125 C and 1.98 V. A real
die can sit at any pairing of process and passives, because the two come from
separate steps, and it carries its own mismatch. The figures below come from
one run of ``make crossings`` with ``CROSSINGS_JOBS=7`` (tools/crossings.py
through tools/pairing_run.py, 139 runs, none failed) on the design with
the spread bank in the core, its code at the centre, 9.64 um plates and
coarse capacitors of 62 units, before the off switches' gates were held at
VGK (design note 51); ``make crossings`` has not run on the circuit since,
and from that change its trimmed runs at the ten pairings also start from
the off plates' three charges. The core is simulated from its extraction (``signoff extract``) and every other
block from its schematic. The run takes about 42 minutes on 7 cores and is
not part of CI. The range and overlap figures at the six pairings of tt, ss
and ff are also a CI figure, through the pairing bench of ``signoff run``.

1. Blocks at the crossings
==========================

The following table gives the main figure of each block bench at each
crossing. The delay sum tdH + tdL is taken on a driven ramp at the slope of a
2.1 pF core (cmp_delay), and the trip errors are the worst of four crossings
at code 0 of the fastest range and code 63 of the slowest.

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
     - 16.3, +0.16
     - -0.09, +0.22
     - 4.55, 72.8
   * - ff, nominal, 125 C, 1.62 V
     - 0.16
     - 38.3, 69.3
     - 18.6, -0.11
     - -0.30, +0.28
     - 4.32, 77.5
   * - ss, low, 27 C, 1.8 V
     - 0.33
     - 44.9, 64.5
     - 15.0, +0.30
     - -0.25, +0.30
     - 6.03, 93.7
   * - ff, high, 27 C, 1.8 V
     - 0.24
     - 42.8, 71.3
     - 19.8, +0.18
     - -0.11, +0.20
     - 3.56, 65.1
   * - ss, low, -40 C, 1.62 V
     - 0.32
     - 44.9, 68.1
     - 15.0, +0.12
     - -0.13, +0.28
     - 5.93, 85.9
   * - ff, high, 125 C, 1.62 V
     - 0.17
     - 38.8, 71.6
     - 20.1, -0.13
     - -0.22, +0.22
     - 3.55, 67.8

Every block keeps working at every crossing. The loop gain at ff and 125 C
with 1.62 V (38.3 and 38.8 dB) misses the own row of 40 dB as it does at
ff_hot, and is listed with it in the pending list. The supply current with low
passives is above the 90 uA of the specification, which is stated at typical
only (93.7 uA at ss with passives low, 27 C).

2. Range at the ten pairings
============================

The following table gives the range and overlap benches at 27 C and 1.8 V for
each pairing of process and passives. The locked corners ss_cold and ff_hot
run as ss with passives high and ff with passives low. Each overlap is code
0 of a range against code 63 (the search's probe code) of the range below.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - Range 0 code 0 (MHz), margin (%)
     - Range 2 code 63 (MHz), margin (%)
     - Overlap 0 to 1, 1 to 2 (%)
   * - tt, high
     - 4.399, 9.98
     - 2.064, 48.39
     - 0.48, 0.46
   * - tt, low
     - 6.724, 68.10
     - 3.612, 9.71
     - 0.38, 0.42
   * - ss, high
     - 4.536, 13.41
     - 2.134, 46.65
     - 0.46, 0.46
   * - ss, low
     - 6.921, 73.04
     - 3.730, 6.75
     - 0.37, 0.43
   * - ff, high
     - 4.260, 6.49
     - 1.996, 50.10
     - 0.48, 0.46
   * - ff, low
     - 6.518, 62.95
     - 3.493, 12.67
     - 0.39, 0.44
   * - sf, high
     - 4.433, 10.83
     - 2.070, 48.24
     - 0.48, 0.46
   * - sf, low
     - 6.780, 69.50
     - 3.623, 9.42
     - 0.39, 0.42
   * - fs, high
     - 4.361, 9.02
     - 2.056, 48.59
     - 0.47, 0.46
   * - fs, low
     - 6.655, 66.38
     - 3.594, 10.15
     - 0.39, 0.43

The worst margins are 6.49% (range 0 code 0, ff with passives high) and 6.75%
(range 2 code 63, ss with passives low), and the worst overlap is 0.37% (ss
with passives low, ranges 0 and 1). The sf and fs pairings lie inside the six
of tt, ss and ff. The coarse capacitors of 62 units won back the reach that
the spread bank took, at the cost of overlap, which read 0.98% before
(design note 46).

3. Trimmed bench at the ten pairings
====================================

The following table gives the trimmed bench at each pairing: the range and
code kept by the search's rule and bisection at 27 C and 1.8 V, the error
against 4.000 MHz, half the bracketing gap, the drift against 27 C at -40, 0,
85 and 125 C, and the frequency at 1.62 and 1.98 V against 1.8 V.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - Range, code
     - Error (%)
     - Half step (%)
     - -40 C (%)
     - 0 C (%)
     - 85 C (%)
     - 125 C (%)
     - 1.62, 1.98 V (%)
   * - tt, high
     - 0, 16
     - +0.11
     - 0.27
     - -0.78
     - -0.15
     - -0.39
     - -1.20
     - -0.46, +0.38
   * - tt, low
     - 2, 23
     - +0.15
     - 0.15
     - -0.94
     - -0.22
     - -0.21
     - -0.85
     - -0.33, +0.26
   * - ss, high
     - 0, 22
     - -0.05
     - 0.27
     - -0.77
     - -0.16
     - -0.37
     - -1.19
     - -0.73, +0.50
   * - ss, low
     - 2, 35
     - +0.12
     - 0.13
     - -1.01
     - -0.26
     - -0.14
     - -0.77
     - -0.67, +0.40
   * - ff, high
     - 0, 10
     - +0.28
     - 0.28
     - -1.11
     - -0.25
     - -0.26
     - -0.96
     - -0.23, +0.28
   * - ff, low
     - 2, 12
     - -0.10
     - 0.14
     - -1.11
     - -0.27
     - -0.15
     - -0.72
     - -0.06, +0.16
   * - sf, high
     - 0, 17
     - +0.25
     - 0.28
     - -0.83
     - -0.16
     - -0.40
     - -1.25
     - -0.57, +0.40
   * - sf, low
     - 2, 25
     - -0.03
     - 0.13
     - -0.97
     - -0.23
     - -0.21
     - -0.88
     - -0.51, +0.29
   * - fs, high
     - 0, 15
     - -0.10
     - 0.27
     - -0.74
     - -0.15
     - -0.36
     - -0.98
     - -0.37, +0.37
   * - fs, low
     - 2, 21
     - +0.13
     - 0.14
     - -0.91
     - -0.23
     - -0.15
     - -0.66
     - -0.17, +0.25

The own goal holds the drift within 2.25% at each pairing. It is met, with
the worst figure -1.25% at sf with passives high and 125 C. The drift at fs
with passives high, which read -2.55% at 125 C before the loop delay was
flattened, now reads -0.98%. Every trimmed error, half step and supply
movement is within its row, the supply worst at ss with passives high
(-0.73% at 1.62 V). The drift stretch row (1%) is missed at six of the ten
pairings, at 125 C at tt, ss and sf with passives high and at -40 C at ff
with both passives and at ss with passives low, by up to 0.25%. It is listed
in the pending list.

4. Comparator delay at the ten pairings
=======================================

The following table gives the delay sum tdH + tdL of cmp_delay at the slopes
of codes 0 and 63 (2.1 and 3.9 pF) at -40, 27 and 125 C and 1.8 V, and the
worst static offset of each comparator over the three temperatures.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - Delay sum at code 0, -40/27/125 C (ns)
     - Delay sum at code 63, -40/27/125 C (ns)
     - Worst offset, cmp_high, cmp_low (mV)
   * - tt, high
     - 18.1, 18.5, 19.3
     - 22.1, 22.2, 22.9
     - +0.40, -0.16
   * - tt, low
     - 15.3, 15.6, 16.3
     - 18.3, 18.6, 19.1
     - +0.34, -0.10
   * - ss, high
     - 17.0, 17.6, 18.5
     - 20.7, 21.1, 22.0
     - +0.50, -0.11
   * - ss, low
     - 14.5, 15.0, 15.8
     - 17.4, 17.8, 18.6
     - +0.42, -0.05
   * - ff, high
     - 20.1, 19.8, 20.1
     - 24.4, 23.7, 23.8
     - +0.18, -0.29
   * - ff, low
     - 16.6, 16.6, 17.0
     - 19.9, 19.6, 19.9
     - +0.16, -0.20
   * - sf, high
     - 17.4, 17.8, 18.6
     - 21.1, 21.4, 22.1
     - +0.80, +0.23
   * - sf, low
     - 14.7, 15.1, 15.8
     - 17.6, 17.9, 18.6
     - +0.68, +0.36
   * - fs, high
     - 19.0, 19.3, 20.1
     - 23.1, 23.3, 23.8
     - -0.44, -0.38
   * - fs, low
     - 16.0, 16.4, 17.1
     - 19.2, 19.4, 20.0
     - -0.28, -0.31

The sum rises by at most 0.9 ns from 27 to 125 C (ss with passives high), so the loop delay 2·(tdL + tdH) rises by about 1.7 ns on a
driven ramp. The whole circuit reads a little more (section 7). cmp_high's
offset stays within 0.80 mV at every pairing and temperature. Before design
note 42 it read -1.98 mV at fs with passives high and 125 C.

5. Mismatch samples of the trimmed bench
========================================

Each sample draws the kit's device mismatch from a fixed seed (1 to 8) and is
trimmed at 27 C and 1.8 V like a production die. The samples run at tt with
nominal passives, at the pairings that the design review named for drift (fs
with passives high) and supply (sf with passives low), and at the worst
drift and supply pairings of section 3 (sf and ss with passives high). The
tables give every sample.

tt, nominal passives:

.. list-table::
   :header-rows: 1

   * - Seed
     - Range, code
     - Error (%)
     - -40 C (%)
     - 0 C (%)
     - 85 C (%)
     - 125 C (%)
     - 1.62, 1.98 V (%)
   * - 1
     - 0, 60
     - +0.17
     - -0.57
     - -0.09
     - -0.49
     - -1.35
     - -0.41, +0.31
   * - 2
     - 0, 61
     - -0.14
     - -0.64
     - -0.11
     - -0.45
     - -1.27
     - -0.38, +0.30
   * - 3
     - 0, 60
     - +0.16
     - -0.74
     - -0.14
     - -0.41
     - -1.21
     - -0.34, +0.30
   * - 4
     - 0, 57
     - -0.16
     - -1.41
     - -0.32
     - -0.19
     - -0.86
     - -0.09, +0.29
   * - 5
     - 0, 56
     - -0.21
     - -1.16
     - -0.27
     - -0.22
     - -0.91
     - -0.28, +0.33
   * - 6
     - 0, 56
     - +0.03
     - -0.61
     - -0.09
     - -0.52
     - -1.40
     - -0.48, +0.37
   * - 7
     - 0, 61
     - +0.11
     - -0.76
     - -0.16
     - -0.33
     - -1.07
     - -0.30, +0.28
   * - 8
     - 0, 57
     - +0.17
     - -0.79
     - -0.15
     - -0.40
     - -1.20
     - -0.38, +0.31

fs, passives high:

.. list-table::
   :header-rows: 1

   * - Seed
     - Range, code
     - Error (%)
     - -40 C (%)
     - 0 C (%)
     - 85 C (%)
     - 125 C (%)
     - 1.62, 1.98 V (%)
   * - 1
     - 0, 16
     - +0.11
     - -0.61
     - -0.11
     - -0.41
     - -1.10
     - -0.39, +0.36
   * - 2
     - 0, 16
     - +0.21
     - -0.69
     - -0.13
     - -0.38
     - -1.03
     - -0.35, +0.35
   * - 3
     - 0, 16
     - +0.10
     - -0.79
     - -0.16
     - -0.31
     - -0.89
     - -0.28, +0.34
   * - 4
     - 0, 14
     - -0.05
     - -1.23
     - -0.31
     - -0.07
     - -0.46
     - +0.22, +0.30
   * - 5
     - 0, 13
     - -0.01
     - -1.09
     - -0.27
     - -0.13
     - -0.58
     - -0.14, +0.35
   * - 6
     - 0, 14
     - -0.28
     - -0.64
     - -0.10
     - -0.45
     - -1.18
     - -0.46, +0.41
   * - 7
     - 0, 17
     - -0.20
     - -0.84
     - -0.20
     - -0.21
     - -0.70
     - -0.23, +0.32
   * - 8
     - 0, 14
     - +0.08
     - -0.84
     - -0.17
     - -0.29
     - -0.89
     - -0.36, +0.36

sf, passives low:

.. list-table::
   :header-rows: 1

   * - Seed
     - Range, code
     - Error (%)
     - -40 C (%)
     - 0 C (%)
     - 85 C (%)
     - 125 C (%)
     - 1.62, 1.98 V (%)
   * - 1
     - 2, 29
     - -0.13
     - -0.85
     - -0.19
     - -0.27
     - -0.98
     - -0.49, +0.27
   * - 2
     - 2, 29
     - -0.04
     - -0.91
     - -0.20
     - -0.22
     - -0.90
     - -0.49, +0.27
   * - 3
     - 2, 29
     - -0.12
     - -0.98
     - -0.24
     - -0.20
     - -0.87
     - -0.48, +0.27
   * - 4
     - 2, 22
     - +0.02
     - -1.66
     - -0.41
     - +0.01
     - -0.55
     - -0.43, +0.30
   * - 5
     - 2, 20
     - +0.08
     - -1.45
     - -0.37
     - -0.00
     - -0.56
     - -0.50, +0.32
   * - 6
     - 2, 21
     - -0.13
     - -0.90
     - -0.20
     - -0.28
     - -1.01
     - -0.57, +0.34
   * - 7
     - 2, 30
     - +0.10
     - -1.02
     - -0.26
     - -0.13
     - -0.73
     - -0.44, +0.23
   * - 8
     - 2, 23
     - +0.12
     - -1.00
     - -0.24
     - -0.19
     - -0.86
     - -0.46, +0.26

sf, passives high:

.. list-table::
   :header-rows: 1

   * - Seed
     - Range, code
     - Error (%)
     - -40 C (%)
     - 0 C (%)
     - 85 C (%)
     - 125 C (%)
     - 1.62, 1.98 V (%)
   * - 1
     - 0, 19
     - +0.17
     - -0.63
     - -0.10
     - -0.50
     - -1.39
     - -0.55, +0.37
   * - 2
     - 0, 19
     - +0.27
     - -0.74
     - -0.14
     - -0.44
     - -1.30
     - -0.55, +0.37
   * - 3
     - 0, 19
     - +0.13
     - -0.90
     - -0.18
     - -0.38
     - -1.22
     - -0.53, +0.36
   * - 4
     - 0, 16
     - -0.28
     - -1.75
     - -0.46
     - -0.07
     - -0.79
     - -0.49, +0.40
   * - 5
     - 0, 15
     - -0.08
     - -1.58
     - -0.37
     - -0.13
     - -0.84
     - -0.57, +0.41
   * - 6
     - 0, 15
     - +0.22
     - -0.76
     - -0.14
     - -0.47
     - -1.38
     - -0.64, +0.43
   * - 7
     - 0, 20
     - +0.09
     - -0.84
     - -0.19
     - -0.33
     - -1.11
     - -0.49, +0.35
   * - 8
     - 0, 17
     - -0.21
     - -1.01
     - -0.21
     - -0.34
     - -1.15
     - -0.52, +0.36

ss, passives high:

.. list-table::
   :header-rows: 1

   * - Seed
     - Range, code
     - Error (%)
     - -40 C (%)
     - 0 C (%)
     - 85 C (%)
     - 125 C (%)
     - 1.62, 1.98 V (%)
   * - 1
     - 0, 23
     - +0.26
     - -0.67
     - -0.12
     - -0.43
     - -1.27
     - -0.71, +0.49
   * - 2
     - 0, 24
     - -0.11
     - -0.72
     - -0.14
     - -0.41
     - -1.22
     - -0.73, +0.47
   * - 3
     - 0, 24
     - -0.16
     - -0.73
     - -0.14
     - -0.39
     - -1.21
     - -0.71, +0.49
   * - 4
     - 0, 21
     - -0.05
     - -1.07
     - -0.25
     - -0.24
     - -0.98
     - -0.65, +0.52
   * - 5
     - 0, 20
     - -0.27
     - -1.10
     - -0.27
     - -0.21
     - -0.92
     - -0.73, +0.53
   * - 6
     - 0, 20
     - +0.08
     - -0.75
     - -0.14
     - -0.42
     - -1.27
     - -0.77, +0.54
   * - 7
     - 0, 24
     - +0.11
     - -0.80
     - -0.18
     - -0.31
     - -1.06
     - -0.69, +0.48
   * - 8
     - 0, 21
     - +0.18
     - -0.78
     - -0.16
     - -0.38
     - -1.19
     - -0.70, +0.48

Every sample holds the drift within 3% and the supply within 1%, the own
goals of the mismatch runs. The worst drift is -1.75% (sf with passives high,
seed 4, -40 C) and the worst supply movement -0.77% (ss with passives high,
seed 6, 1.62 V). At fs with passives high the eight samples read -0.46% to
-1.18% at 125 C, against -1.91% to -4.31% before the loop delay was
flattened, and at sf with passives low the supply moves by at most -0.57%,
against -1.30% before.

6. Head models at sf with passives high
=======================================

The head-model bench (tools/heads.py) trims the die at the worst drift
pairing of section 3 once with each of three models of the res_high_po heads:
the kit's (no temperature coefficient), the body's coefficient, and the
kit's commented coefficient (tc1 = -4.3e-4/K, tc2 = 12e-6/K²). The following
table gives the drift against 27 C.

.. list-table::
   :header-rows: 1

   * - Heads
     - Range, code
     - -40 C (%)
     - 0 C (%)
     - 85 C (%)
     - 125 C (%)
   * - kit
     - 0, 17
     - -0.83
     - -0.16
     - -0.40
     - -1.25
   * - body
     - 0, 17
     - -0.20
     - +0.12
     - -1.13
     - -2.55
   * - commented
     - 0, 17
     - -2.69
     - -0.66
     - -0.65
     - -2.65

Each model holds the drift within 3%, the worst at -2.69% with the commented
heads at -40 C. The figures at tt are in the datasheet, section 6.4.

7. Loop delay under mismatch
============================

The delay bench (tools/delay.py) measures the time that the ramp spends above
VH and below VL each period, the loop delay 2·(tdL + tdH) of the whole
circuit, at codes 0 and 63 of the fastest and slowest ranges. The following
table gives its largest movement from 27 C over -40 to 125 C and from 1.8 V
at 1.62 and 1.98 V, for eight mismatch samples at sf with passives high, its
worst pairing.

.. list-table::
   :header-rows: 1

   * - Seed
     - Over temperature (ns)
     - Over supply (ns)
   * - 1
     - +2.45
     - +0.88
   * - 2
     - +2.27
     - +0.90
   * - 3
     - +1.83
     - +0.97
   * - 4
     - +2.95
     - +1.31
   * - 5
     - +1.69
     - +1.19
   * - 6
     - +3.07
     - +1.09
   * - 7
     - +1.77
     - +0.84
   * - 8
     - +1.73
     - +0.84

Every sample misses the own goals of 1 ns over temperature and 0.5 ns over
supply, by about as much as the nominal die (datasheet, section 6.5). The
spread between samples is 1.38 ns over temperature and 0.46 ns over supply.
The same seeds read +1.65 to +2.30 ns over temperature with the core before
the spread bank, and the cause of the wider spread was not broken down. Both rows are listed in the pending
list.

8. Goals
========

The run ends with the following goal lines.

.. code-block:: text

   goal drift of the nominal die within +-2.25 % (own goal): met, worst -1.251 at trimmed sf res/cap high 27 C 1.8 V, 125 C
   goal drift of every mismatch sample within +-3 %: met, worst -1.750 at trimmed_mismatch sf res/cap high 27 C 1.8 V seed 4, -40 C
   goal supply movement of every mismatch sample within +-1 %: met, worst -0.773 at trimmed_mismatch ss res/cap high 27 C 1.8 V seed 6, 1.62 V
   goal loop delay of every mismatch sample within +-1 ns over temperature: missed by 8 of 8, worst +3.067 at delay_mismatch sf res/cap high 27 C 1.8 V seed 6
   goal loop delay of every mismatch sample within +-0.5 ns over supply: missed by 8 of 8, worst +1.307 at delay_mismatch sf res/cap high 27 C 1.8 V seed 4
   139 runs, 0 failed
