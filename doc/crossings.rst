.. ---------------------------------------------------------------------------
.. crossings.rst            block benches at the corner crossings
.. ---------------------------------------------------------------------------

======================
weyro corner crossings
======================

The locked corners pair slow transistors with high passives at -40 C and
1.62 V, and fast transistors with low passives at 125 C and 1.98 V. The
figures below come from one run of ``make crossings`` (tools/crossings.py
through tools/pairing_run.py), which runs the blocks' shortest benches at the
crossings that the specification's ranges allow and the range and overlap
benches at the six pairings of process and passives. The core is simulated
from its extraction (``signoff extract``) and every other block from its
schematic. None of these runs is part of CI.

1. Blocks at the crossings
==========================

The following table gives the main figure of each block bench at each
crossing. The trip errors are the worst of the four crossings at fast code 0
and slow code 63.

.. list-table::
   :header-rows: 1

   * - Process, passives, temperature, supply
     - OTA margin (V)
     - Loop gain (dB), phase margin (deg)
     - Delay sum at code 0 (ns), cmp_high offset (mV)
     - VL, VH at the trip (mV)
     - osc at fast code 32 (MHz, uA)
   * - ss, nominal, -40 C, 1.62 V
     - 0.32
     - 44.9, 70.4
     - 16.6, +0.04
     - -0.08, +0.16
     - 4.18, 77.0
   * - ff, nominal, 125 C, 1.62 V
     - 0.16
     - 38.3, 69.3
     - 18.1, -0.54
     - -0.32, +0.23
     - 4.05, 82.9
   * - ss, low, 27 C, 1.8 V
     - 0.33
     - 44.9, 64.5
     - 14.2, +0.06
     - -0.23, +0.23
     - 5.55, 100.3
   * - ff, high, 27 C, 1.8 V
     - 0.24
     - 42.8, 71.3
     - 18.3, -0.29
     - -0.10, +0.17
     - failed (see below)
   * - ss, low, -40 C, 1.62 V
     - 0.32
     - 44.9, 68.1
     - 15.8, +0.03
     - -0.12, +0.20
     - 5.38, 91.1
   * - ff, high, 125 C, 1.62 V
     - 0.17
     - 38.8, 71.6
     - 19.3, -0.64
     - -0.22, +0.19
     - failed (see below)

Every block keeps working at every crossing. The osc bench measures twenty
periods after 4 us in a 10 us run, which at fast code 32 with passives high
(about 3.3 MHz) left too few edges, so ngspice reported its measure out of
interval. The bench now runs for 12 us, and these two cases were not run
again. The loop gain at ff and 125 C with 1.62 V (38.3 and 38.8 dB) misses
the own row of 40 dB as it does at ff_hot, and is listed with it. The supply
current with low passives is above the 90 uA of the specification, which is
stated at typical only (100.3 uA at ss with passives low, 27 C).

2. Range at the six pairings
============================

The following table gives the range and overlap benches at 27 C and 1.8 V for
each pairing of process and passives. The locked corners ss_cold and ff_hot
run as ss with passives high and ff with passives low.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - Fast code 0 (MHz), margin (%)
     - Slow code 63 (MHz), margin (%)
     - Overlap at the probe code (%)
   * - tt, high
     - 4.157, 3.9
     - 2.296, 42.6
     - 1.81
   * - tt, low
     - 6.355, 58.9
     - 3.872, 3.2
     - 1.51
   * - ss, high
     - 4.248, 6.2
     - 2.352, 41.2
     - 1.80
   * - ss, low
     - 6.480, 62.0
     - 3.960, 1.0
     - 1.48
   * - ff, high
     - 4.058, 1.4
     - 2.239, 44.0
     - 1.81
   * - ff, low
     - 6.211, 55.3
     - 3.778, 5.6
     - 1.51

The overlap holds at every pairing, so a die moved to the slow range by the
search's rule always finds 4.000 MHz there. The two crossings miss the 2%
margin: fast code 0 with ff and passives high (1.4%) and slow code 63 with ss
and passives low (1.0%). At both the loop delays move against the capacitor
and resistor spread (18.3 ns at ff with passives high against 14.2 ns at ss
with passives low), which widens the spread that the two ranges must cover.
Both cases are listed in the pending list as own items. The range row itself
is held at the locked corners, where it reads 6.2% and 5.6%.
