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
11.40 um plates, the narrow clamp of cmp_high and 9.55/10 ramp units. The
core is simulated from its extraction (``signoff extract``) and every other
block from its schematic. The run takes about 55 minutes on 7 cores and is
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
     - -0.09, +0.27
     - 4.52, 72.8
   * - ff, nominal, 125 C, 1.62 V
     - 0.16
     - 38.3, 69.3
     - 18.6, -0.11
     - -0.30, +0.28
     - 4.29, 77.5
   * - ss, low, 27 C, 1.8 V
     - 0.33
     - 44.9, 64.5
     - 15.0, +0.30
     - -0.25, +0.30
     - 5.98, 93.7
   * - ff, high, 27 C, 1.8 V
     - 0.24
     - 42.8, 71.3
     - 19.8, +0.18
     - -0.11, +0.20
     - 3.55, 65.1
   * - ss, low, -40 C, 1.62 V
     - 0.32
     - 44.9, 68.1
     - 15.0, +0.12
     - -0.14, +0.21
     - 5.88, 85.8
   * - ff, high, 125 C, 1.62 V
     - 0.17
     - 38.8, 71.6
     - 20.1, -0.13
     - -0.22, +0.22
     - 3.53, 67.8

Every block keeps working at every crossing. The loop gain at ff and 125 C
with 1.62 V (38.3 and 38.8 dB) misses the own row of 40 dB as it does at
ff_hot, and is listed with it in the pending list. The supply current with low
passives is above the 90 uA of the specification, which is stated at typical
only (94.8 uA at ss with passives low, 27 C).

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
     - 4.387, 9.68
     - 2.079, 48.02
     - 1.31, 1.14
   * - tt, low
     - 6.673, 66.83
     - 3.621, 9.47
     - 1.05, 0.99
   * - ss, high
     - 4.524, 13.11
     - 2.150, 46.26
     - 1.30, 1.14
   * - ss, low
     - 6.871, 71.78
     - 3.740, 6.50
     - 1.05, 0.99
   * - ff, high
     - 4.247, 6.18
     - 2.010, 49.74
     - 1.31, 1.14
   * - ff, low
     - 6.468, 61.69
     - 3.502, 12.44
     - 1.05, 0.99
   * - sf, high
     - 4.419, 10.48
     - 2.085, 47.87
     - 1.32, 1.15
   * - sf, low
     - 6.725, 68.12
     - 3.632, 9.20
     - 1.07, 1.01
   * - fs, high
     - 4.350, 8.75
     - 2.071, 48.21
     - 1.30, 1.14
   * - fs, low
     - 6.608, 65.21
     - 3.604, 9.90
     - 1.04, 0.98

The worst margins are 6.18% (range 0 code 0, ff with passives high) and 6.50%
(range 2 code 63, ss with passives low), and the worst overlap is 0.98%. The
sf and fs pairings lie inside the six of tt, ss and ff. Before the plates and
ramp units of design note 43 the second margin read 4.20%, too little to
leave 2% after three sigmas of mismatch.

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
     - -0.17
     - 0.29
     - -0.79
     - -0.16
     - -0.40
     - -1.21
     - -0.47, +0.37
   * - tt, low
     - 2, 25
     - -0.06
     - 0.14
     - -0.94
     - -0.23
     - -0.21
     - -0.85
     - -0.33, +0.26
   * - ss, high
     - 0, 21
     - +0.22
     - 0.28
     - -0.78
     - -0.16
     - -0.37
     - -1.19
     - -0.73, +0.50
   * - ss, low
     - 2, 37
     - -0.08
     - 0.13
     - -1.01
     - -0.26
     - -0.14
     - -0.77
     - -0.65, +0.40
   * - ff, high
     - 0, 10
     - -0.01
     - 0.30
     - -1.12
     - -0.27
     - -0.25
     - -0.96
     - -0.24, +0.27
   * - ff, low
     - 2, 13
     - +0.00
     - 0.15
     - -1.11
     - -0.27
     - -0.15
     - -0.71
     - -0.06, +0.16
   * - sf, high
     - 0, 17
     - -0.07
     - 0.27
     - -0.83
     - -0.17
     - -0.41
     - -1.25
     - -0.57, +0.38
   * - sf, low
     - 2, 26
     - +0.03
     - 0.13
     - -0.97
     - -0.23
     - -0.21
     - -0.88
     - -0.50, +0.29
   * - fs, high
     - 0, 14
     - +0.18
     - 0.27
     - -0.73
     - -0.15
     - -0.35
     - -0.99
     - -0.36, +0.36
   * - fs, low
     - 2, 23
     - -0.06
     - 0.14
     - -0.92
     - -0.22
     - -0.15
     - -0.65
     - -0.16, +0.25

The own goal holds the drift within 2.25% at each pairing. It is met, with
the worst figure -1.25% at sf with passives high and 125 C. The drift at fs
with passives high, which read -2.55% at 125 C before the loop delay was
flattened, now reads -0.99%. Every trimmed error, half step and supply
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
     - 0, 52
     - -0.11
     - -0.98
     - -0.22
     - -0.28
     - -1.02
     - -0.47, +0.35
   * - 2
     - 0, 55
     - +0.07
     - -0.80
     - -0.15
     - -0.39
     - -1.20
     - -0.39, +0.34
   * - 3
     - 0, 53
     - -0.11
     - -0.96
     - -0.22
     - -0.27
     - -0.99
     - -0.36, +0.36
   * - 4
     - 0, 62
     - -0.21
     - -0.76
     - -0.14
     - -0.38
     - -1.16
     - -0.33, +0.26
   * - 5
     - 0, 61
     - -0.10
     - -0.57
     - -0.07
     - -0.53
     - -1.41
     - -0.35, +0.30
   * - 6
     - 0, 62
     - -0.13
     - -0.49
     - -0.06
     - -0.52
     - -1.38
     - -0.39, +0.29
   * - 7
     - 0, 56
     - +0.20
     - -0.66
     - -0.11
     - -0.43
     - -1.25
     - -0.43, +0.33
   * - 8
     - 0, 55
     - -0.10
     - -0.77
     - -0.14
     - -0.39
     - -1.18
     - -0.30, +0.34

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
     - 0, 11
     - -0.12
     - -0.96
     - -0.22
     - -0.23
     - -0.81
     - -0.48, +0.41
   * - 2
     - 0, 13
     - +0.11
     - -0.81
     - -0.17
     - -0.33
     - -0.93
     - -0.35, +0.38
   * - 3
     - 0, 11
     - +0.21
     - -0.95
     - -0.22
     - -0.20
     - -0.70
     - -0.27, +0.39
   * - 4
     - 0, 17
     - +0.07
     - -0.75
     - -0.15
     - -0.30
     - -0.89
     - -0.34, +0.32
   * - 5
     - 0, 17
     - -0.05
     - -0.65
     - -0.11
     - -0.44
     - -1.14
     - -0.32, +0.34
   * - 6
     - 0, 18
     - -0.25
     - -0.57
     - -0.10
     - -0.42
     - -1.10
     - -0.39, +0.33
   * - 7
     - 0, 14
     - -0.04
     - -0.69
     - -0.13
     - -0.34
     - -0.99
     - -0.42, +0.38
   * - 8
     - 0, 13
     - +0.06
     - -0.80
     - -0.16
     - -0.30
     - -0.86
     - -0.17, +0.35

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
     - 2, 17
     - +0.09
     - -1.35
     - -0.36
     - +0.02
     - -0.55
     - -0.54, +0.32
   * - 2
     - 2, 23
     - -0.01
     - -1.08
     - -0.27
     - -0.16
     - -0.81
     - -0.50, +0.30
   * - 3
     - 2, 19
     - +0.09
     - -1.27
     - -0.33
     - -0.04
     - -0.61
     - -0.54, +0.33
   * - 4
     - 2, 35
     - -0.10
     - -1.06
     - -0.27
     - -0.14
     - -0.78
     - -0.43, +0.20
   * - 5
     - 2, 33
     - -0.10
     - -0.76
     - -0.15
     - -0.34
     - -1.11
     - -0.48, +0.27
   * - 6
     - 2, 34
     - -0.04
     - -0.74
     - -0.15
     - -0.30
     - -1.02
     - -0.47, +0.23
   * - 7
     - 2, 26
     - -0.13
     - -0.97
     - -0.23
     - -0.21
     - -0.88
     - -0.52, +0.28
   * - 8
     - 2, 22
     - -0.02
     - -1.03
     - -0.26
     - -0.19
     - -0.85
     - -0.51, +0.30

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
     - 0, 12
     - +0.13
     - -1.26
     - -0.32
     - -0.15
     - -0.87
     - -0.61, +0.41
   * - 2
     - 0, 15
     - +0.14
     - -1.02
     - -0.22
     - -0.32
     - -1.13
     - -0.57, +0.41
   * - 3
     - 0, 13
     - +0.21
     - -1.21
     - -0.29
     - -0.21
     - -0.94
     - -0.61, +0.45
   * - 4
     - 0, 21
     - -0.06
     - -0.89
     - -0.19
     - -0.36
     - -1.18
     - -0.46, +0.29
   * - 5
     - 0, 20
     - +0.05
     - -0.64
     - -0.09
     - -0.53
     - -1.46
     - -0.53, +0.36
   * - 6
     - 0, 21
     - +0.01
     - -0.52
     - -0.07
     - -0.54
     - -1.44
     - -0.52, +0.33
   * - 7
     - 0, 17
     - -0.27
     - -0.77
     - -0.15
     - -0.42
     - -1.26
     - -0.58, +0.39
   * - 8
     - 0, 15
     - -0.09
     - -0.98
     - -0.21
     - -0.35
     - -1.18
     - -0.57, +0.41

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
     - 0, 17
     - -0.10
     - -1.20
     - -0.31
     - -0.14
     - -0.83
     - -0.76, +0.53
   * - 2
     - 0, 20
     - +0.01
     - -0.87
     - -0.18
     - -0.33
     - -1.12
     - -0.72, +0.51
   * - 3
     - 0, 18
     - -0.22
     - -1.01
     - -0.24
     - -0.22
     - -0.94
     - -0.76, +0.56
   * - 4
     - 0, 25
     - -0.07
     - -0.77
     - -0.16
     - -0.35
     - -1.15
     - -0.66, +0.43
   * - 5
     - 0, 25
     - -0.00
     - -0.54
     - -0.10
     - -0.52
     - -1.41
     - -0.68, +0.46
   * - 6
     - 0, 25
     - +0.13
     - -0.55
     - -0.10
     - -0.47
     - -1.32
     - -0.69, +0.46
   * - 7
     - 0, 21
     - -0.12
     - -0.78
     - -0.17
     - -0.35
     - -1.16
     - -0.73, +0.50
   * - 8
     - 0, 20
     - -0.19
     - -0.81
     - -0.18
     - -0.37
     - -1.17
     - -0.72, +0.51

Every sample holds the drift within 3% and the supply within 1%, the own
goals of the mismatch runs. The worst drift is -1.46% (sf with passives high,
seed 5, 125 C) and the worst supply movement -0.76% (ss with passives high,
seed 3, 1.62 V). At fs with passives high the eight samples read -0.70% to
-1.14% at 125 C, against -1.91% to -4.31% before the loop delay was
flattened, and at sf with passives low the supply moves by at most -0.54%,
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
     - -0.17
     - -0.41
     - -1.25
   * - body
     - 0, 17
     - -0.21
     - +0.11
     - -1.13
     - -2.56
   * - commented
     - 0, 17
     - -2.70
     - -0.66
     - -0.65
     - -2.65

Each model holds the drift within 3%, the worst at -2.70% with the commented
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
     - +2.22
     - +0.86
   * - 2
     - +2.18
     - +0.99
   * - 3
     - +1.89
     - +1.25
   * - 4
     - +1.65
     - +0.70
   * - 5
     - +2.18
     - +0.95
   * - 6
     - +2.22
     - +0.83
   * - 7
     - +2.30
     - +0.93
   * - 8
     - +2.20
     - +1.17

Every sample misses the own goals of 1 ns over temperature and 0.5 ns over
supply, by about as much as the nominal die (datasheet, section 6.5). The
spread between samples is 0.65 ns over temperature and 0.54 ns over supply,
so most of the miss is systematic rather than mismatch. Both rows are listed in the pending
list.

8. Goals
========

The run ends with the following goal lines.

.. code-block:: text

   goal drift of the nominal die within +-2.25 % (own goal): met, worst -1.253 at trimmed sf res/cap high 27 C 1.8 V, 125 C
   goal drift of every mismatch sample within +-3 %: met, worst -1.460 at trimmed_mismatch sf res/cap high 27 C 1.8 V seed 5, 125 C
   goal supply movement of every mismatch sample within +-1 %: met, worst -0.758 at trimmed_mismatch ss res/cap high 27 C 1.8 V seed 3, 1.62 V
   goal loop delay of every mismatch sample within +-1 ns over temperature: missed by 8 of 8, worst +2.296 at delay_mismatch sf res/cap high 27 C 1.8 V seed 7
   goal loop delay of every mismatch sample within +-0.5 ns over supply: missed by 8 of 8, worst +1.248 at delay_mismatch sf res/cap high 27 C 1.8 V seed 3
   139 runs, 0 failed
