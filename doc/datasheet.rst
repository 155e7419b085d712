.. ---------------------------------------------------------------------------
.. datasheet.rst            weyro oscillator datasheet
.. ---------------------------------------------------------------------------

=====================================================
weyro: trimmed 4 MHz relaxation oscillator for SKY130
=====================================================

1. Description
==============

weyro is a hard macro for sky130A that clocks the switching converter of a
power-management chip. After production trim it runs at 4.000 MHz within
0.5% at 27 C and 1.8 V at every process corner, and it holds that frequency
within 1% over -40 to 125 C and within 1% over 1.62 to 1.98 V.

Equal mirrored currents charge and discharge a timing capacitor between a
low threshold VL and a high threshold VH, so the period is close to
2·C·(VH - VL)/I. A V-to-I bias (a five-transistor OTA driving an
nfet_01v8_lvt follower into a resistor) sets the bias current IB as VREF
over that resistor. Mirrored copies of IB give both ramp currents and, through
two grounded resistor legs, both thresholds. IB therefore cancels, and the
frequency rests on the capacitor and the two legs. Each leg is a series pair
of res_high_po and res_generic_po whose first-order temperature coefficients
cancel. Two continuous-time comparators set and reset a NAND latch, and an
inverter chain drives CLK. Each comparator takes its tail current from its own
PTAT core, so its delay holds over temperature.

The timing capacitor is a drawn MIM array (the core): four timing plates, a
6-bit binary bank of 2.64 um units and a coarse capacitor of 59 units. Each
bank bit and the coarse capacitor has an nfet_01v8 switch to VSS whose gate
is fed through a res_high_po resistor. The coarse capacitor selects one of
two overlapping trim ranges, and TRIM[5:0] selects the code within it. A
separate digital block, ``trim_search``, finds the code in production by
counting oscillator cycles against the tester's 1 MHz clock.

Every figure in this datasheet comes from one run of ``signoff run
signoff/weyro.toml`` on the committed sources, unless its section names
another command. All runs use fixed seeds, so they repeat exactly. The core
is simulated from its extracted layout (capacitance only) and every other
block from its schematic, with junction areas and estimated wire loads. Such
figures are marked *extracted core*. Figures marked *model* come from the
error-and-noise model of section 6.

2. Pins
=======

The macro has the following pins.

========== ========= ====================================================
Pin        Direction Function
========== ========= ====================================================
VDD        supply    1.62 to 1.98 V
VSS        ground
VREF       input     0.6 V reference, high impedance (OTA gate)
TRIM[5:0]  input     fine trim code, 1.8 V CMOS, static in use, 0 = fastest
COARSE     input     range select, 1.8 V CMOS, static in use, 0 = fast range
CLK        output    4 MHz clock, rail to rail
========== ========= ====================================================

The trim search block has the following ports.

========== ========= ====================================================
Port       Direction Function
========== ========= ====================================================
REF_CLK    input     tester clock, 1 MHz
OSC_CLK    input     the macro's CLK
RST_N      input     asynchronous reset, active low
START      input     a rising edge starts a search
COARSE     output    range select, to the macro
TRIM[5:0]  output    trim code, to the macro
DONE       output    high when the search has finished and the code is held
========== ========= ====================================================

3. Operating conditions
=======================

The macro is specified under the following conditions. The three corners
named in the tables below are tt (typical process, 1.8 V, 27 C), ss_cold
(slow process, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (fast
process, 1.98 V, 125 C, resistors and capacitors low).

=================================== ===========================================
Condition                           Value
=================================== ===========================================
Supply VDD                          1.62 to 1.98 V
Temperature                         -40 to 125 C
VREF                                0.6 V, from a source of up to 5 kOhm
Trim pins                           driven by standard cells (sky130_fd_sc_hd)
CLK load                            100 fF and a sky130_fd_sc_hd__inv_4 input
Trim conditions                     27 C, 1.8 V
=================================== ===========================================

4. Electrical characteristics
=============================

The table gives every row of the specification with its limit and its figure
at each corner (extracted core unless marked). A row with a temperature or
supply range in its definition runs at 27 C and 1.8 V at each process corner
and is then moved over that range at the trimmed code. Where a row holds
several values at a corner, the worst is given.

================================= ============== ========= ========= ========= =========
Row                               Limit          tt        ss_cold   ff_hot    State
================================= ============== ========= ========= ========= =========
Trimmed frequency error           within 0.5%    +0.06%    +0.21%    -0.18%    met
Fast range, code 0 above 4 MHz    at least 2%    25.2%     6.2%      55.3%     met
Slow range, code 63 below 4 MHz   at least 2%    27.5%     41.2%     5.6%      met
Drift, -40 to 125 C               within 3%      -0.75%    -0.65%    -0.79%    met
Supply, 1.62 and 1.98 V           within 1%      -0.56%    -0.81%    -0.40%    met
Monotonic (model)                 1              1         1         1         met
Largest step (model)              at most 0.8%   0.60%     0.67%     0.52%     met
Supply current                    at most 90 uA  81.6 uA                       met
OTA loop phase margin             at least 55    68.2 deg  72.5 deg  65.7 deg  met
Frequency at fast code 32         3.4 to 4.6 MHz 4.202 MHz                     met
Trim search finishes (co-sim.)    1              1         1         1         met
Error at the searched code        within 12.5%   +3.34%    -2.29%    +2.59%    met
Start-up settling                 at most 20 us  4.6 us    8.5 us    2.9 us    met
Model agreement                   within 0.5%    -0.17%    -0.11%    -0.35%    met
Range, 8 mismatch samples         at least 2%    23.0%                         met
Drift (stretch)                   within 1%      -0.75%    -0.65%    -0.79%    met
Period jitter (stretch, estimate) at most 100 ps 211 ps    251 ps    192 ps    missed
================================= ============== ========= ========= ========= =========

The supply current and the frequency at code 32 are specified at tt only.
The co-simulation runs ``trim_search`` in Icarus with the transistor circuit
in ngspice at a window of 4 reference cycles and a count of 16, where one
count is 6.25%, so its row allows 12.5%. The start-up time is counted from
the later of the supply reaching its final value and the first of the settled
periods, for a 10 ns and a 100 us supply ramp (the worse is given). The
mismatch rows draw 8 fixed-seed samples at tt, and the worst sample is given.

The design's own rows hold the margins that the rows above rest on.

================================== ============== ========= ========= ========= =========
Own row                            Limit          tt        ss_cold   ff_hot    State
================================== ============== ========= ========= ========= =========
Half the bracketing gap            at most 0.5%   0.23%     0.32%     0.18%     met
Slow code 0 above fast code 63     at least 0     1.65%     1.80%     1.51%     met
VL at the trip, against static     within 1 mV    -0.15 mV  -0.06 mV  -0.40 mV  met
VH at the trip, against static     within 1 mV    +0.20 mV  +0.13 mV  +0.30 mV  met
OTA output margin, 1.62/1.98 V     at least 0.1 V 0.25 V    0.33 V    0.16 V    met
Loop DC gain, 1.62/1.98 V          at least 40 dB 43.1 dB   45.0 dB   37.6 dB   missed
cmp_high offset, -40 to 125 C      within 1 mV    -0.20 mV  +0.07 mV  -0.67 mV  met
================================== ============== ========= ========= ========= =========

Over 30 fixed-seed mismatch samples at tt, the end codes of both ranges
spread by 1.07% (sigma over mean). Charged three times against the worst
corner, the range margins become 3.0% (fast code 0, ss_cold) and 2.3% (slow
code 63, ff_hot), above the 2% of the specification.

Figure 1 shows the trimmed frequency over temperature and supply.

.. figure:: drift_supply.png

   Figure 1. Frequency at the trimmed code against temperature (1.8 V) and
   supply (27 C), extracted core, trimmed bench of ``signoff run``.

5. Trim
=======

5.1 Ranges and steps
--------------------

Code 0 has every switch off and is the fastest code of its range. The slow
range (COARSE = 1) adds the coarse capacitor and serves the fast dies. In the
trimmed bench, tt and ss_cold trim in the fast range and ff_hot in the slow
range. Slow code 0 lies
1.5% to 1.8% above fast code 63, so 4.000 MHz lies inside the range that the
search picks at either outcome of the range count. Figure 2 shows both ranges
at the three corners.

.. figure:: frequency_code.png

   Figure 2. Frequency against code for both ranges at tt, ss_cold and
   ff_hot: lines from the model, circles from the transistors with the
   extracted core (model bench of ``signoff run``).

The largest step between neighbouring codes is 0.67% (model, ss_cold), so a
die lies at most 0.34% from 4.000 MHz at its nearer code before the count's
own resolution of 0.05%. The trimmed bench reads half the bracketing gap as
at most 0.32% on the transistors.

5.2 Trim search
---------------

The search first counts one window with COARSE = 0 at TRIM = 63 and selects
the slow range if the count still exceeds the target. It then sets TRIM by
successive approximation from the MSB, keeping a bit while the count exceeds
the target (the oscillator is still too fast). Finally it counts the code and
its upper neighbour and keeps the nearer count, with ties going to the lower
code (code 63 has no upper neighbour). Counting and decisions run on OSC_CLK.
Only the window gate crosses from REF_CLK, through a two-flop synchroniser,
so each count can be one cycle off. TRIM and COARSE change only on OSC_CLK
rises, at the bottom of the ramp.

The production settings are listed below.

============================ ====================================================
Setting                      Value
============================ ====================================================
WINDOW                       512 reference cycles (512 us)
TARGET                       2048 counts (0.05% a count)
Range probe code             63
Search time                  at most 10 windows and 3 reference cycles (5.12 ms)
============================ ====================================================

A rising edge of START while the search is idle or finished starts a search.
START is synchronised to OSC_CLK, so START held high through a reset also
starts a search when the reset is released. After reset, TRIM = 0 and
COARSE = 0, the fastest code, until a search ends. TRIM and COARSE have no
asynchronous reset: they are cleared on OSC_CLK rises while RST_N is low, so
OSC_CLK must run during reset.

5.3 Verification of the search
------------------------------

The search is verified as follows.

=================================== ============================================= ==================
Check                               What runs                                     Result
=================================== ============================================= ==================
Self-checking bench (``logic``)     50 dies at WINDOW 512, TARGET 2048            0 failures
Reset test (``reset``)              Icarus, reset at start and mid-search, START  0 unknown outputs
                                    pulsed during a search
Flow (``flow``)                     stock OpenROAD flow on sky130hd               0 route violations
Setup and hold, slow corner         ss, -40 C, 1.60 V, 5% derate                  77.46 ns, 0.205 ns
Setup and hold, fast corner         ff, -40 C, 1.95 V, 5% derate                  79.22 ns, 0.147 ns
Co-simulation (``cosim``)           transistors with WINDOW 4, TARGET 16          done at 3 corners
=================================== ============================================= ==================

The bench's oscillator follows the model's equation at each corner (section 6),
fitted to the model's 128 codes within 0.16%, and its dies cover the three
corners at -3, 0 and +3 sigma of the mismatch spread, bank and coarse unit
mismatch at three sigma, and dies placed at the range decision and between
two codes. A case fails if the code left is more than one count farther from
the target than the nearer of the two codes around it. The unit mismatch of
the bank (0.3% a unit) is assumed, because the extracted core carries no
mismatch. The flow places 557 cells in a 99.45 um square die (4278 um2 of
cells) with OSC_CLK constrained at 100 ns and REF_CLK at 1000 ns.

6. Error-and-noise model
========================

The model (``tools/period_model.py``) computes the period at every code of
both ranges from block simulations at the same corner:

.. code-block:: text

   T = Cup * integral(dV/IC) + Cdown * integral(dV/ID)
     + integral(dQup/IC) + integral(dQdown/ID)
     + tdH * (1 + IC/ID) - QH/ID + tdL * (1 + ID/IC) + QL/IC
     - (IC + ID) * (1/IC + 1/ID) * sum_on(Ron_b * Cb^2) / C

Every integral runs from VL to VH. The parameters come from the following
block runs, each made by the model bench through the corner's own models.

====================== ==========================================================
Parameter              Block run
====================== ==========================================================
VL, VH                 bias and thresholds with the comparators, operating point
IC(V), ID(V)           ramp cell, DC sweep of RAMP in each direction
Cup, Cdown             extracted core and switches at every code, charge of a
                       ramp between the thresholds in each direction
Qup, Qdown             comparators, ramp cell and wiring on RAMP, charge at the
                       oscillator's slope less the ramp cell's DC current
tdH, tdL, QH, QL       comparators, latch, clock buffer and ramp cell on an ideal
                       ramp at the slopes of codes 0, 31, 32 and 63 of each range
Ron_b                  switches, DC drop at 1 uA
====================== ==========================================================

The block figures at each corner are listed below.

=========================== ========== ========== ==========
Figure                      tt         ss_cold    ff_hot
=========================== ========== ========== ==========
VL                          0.422 V    0.394 V    0.462 V
VH                          0.852 V    0.797 V    0.892 V
Load time, rising (ns)      9.16       10.37      8.45
Load time, falling (ns)     10.74      11.72      9.68
tdH at fast code 0          8.50 ns    10.62 ns   7.67 ns
tdL at fast code 0          7.42 ns    8.02 ns    7.34 ns
Ron of bit 0                1.95 kOhm  2.07 kOhm  2.03 kOhm
=========================== ========== ========== ==========

The model is compared with the whole circuit on the transistors (extracted
core) at codes 0, 31, 32 and 63 of each range. The table gives the model's
error against the transistors.

=========== ======== ======== ======== ======== ======== ======== ======== ========
Corner      fast 0   fast 31  fast 32  fast 63  slow 0   slow 31  slow 32  slow 63
=========== ======== ======== ======== ======== ======== ======== ======== ========
tt          -0.17%   -0.10%   -0.09%   -0.08%   -0.08%   -0.08%   -0.08%   -0.07%
ss_cold     -0.11%   -0.10%   -0.10%   -0.09%   -0.08%   -0.07%   -0.07%   -0.06%
ff_hot      -0.35%   -0.14%   -0.13%   -0.06%   -0.07%   -0.04%   -0.04%   -0.04%
=========== ======== ======== ======== ======== ======== ======== ======== ========

The model leaves out the kick of each comparator when it releases, which the
load charge counts on one side of the threshold only, and the junction
leakage of the off bits' floating plates. Its largest errors are at fast code
0, where RAMP carries the least capacitance.

7. Period jitter
================

The period jitter is an estimate from small-signal noise analysis (.noise),
because ngspice has no periodic noise analysis and its devices make no noise
in a transient. Each block of the schematic is held at its trip point, with
the timing capacitor taken from the extracted core. A noise voltage at a
crossing is divided by the ramp slope there. A ramp current noise is
integrated over its half period and divided by the ramp current. The bias line
PB reaches both thresholds and both ramp currents, so its noise is carried
through all four paths at once, where it largely cancels. The blocks' own
noises and the PB part are added as uncorrelated. The band runs from 1 kHz,
below which slow noise is counted as frequency wander, to 1 GHz. Both poly
resistor types make their full thermal noise in these runs (the deck checks
each against 4kTR). The table gives the worse CLK edge at slow code 63, the
worst code (jitter bench of ``signoff run``).

========= ============= ======= ========== =========== =======
Corner    Period jitter Ramp    Thresholds Comparators PB
========= ============= ======= ========== =========== =======
tt        211 ps        89 ps   80 ps      134 ps      110 ps
ss_cold   251 ps        110 ps  95 ps      124 ps      163 ps
ff_hot    192 ps        73 ps   71 ps      147 ps      69 ps
========= ============= ======= ========== =========== =======

The estimate misses the stretch row's 100 ps at every corner.

8. Start-up
===========

The oscillator starts from a supply ramp without any reset or initial
condition. Figure 3 shows the frequency period by period at tt for both supply
ramps. After the 10 ns ramp it settles within 1% of its final period 4.6 us
after the supply at tt and 8.5 us after it at ss_cold.

.. figure:: startup.png

   Figure 3. Frequency period by period after a 10 ns and a 100 us supply
   ramp, tt, fast code 32, extracted core (startup bench of ``signoff run``).

9. Layout
=========

The core is drawn by ``layout/core.py`` (klayout.db) and measures 73.3 um by
146.8 um. It holds four 13.1 um timing plates at the ends, the bank and
coarse units of 2.64 um in a grid shielded by VSS on met3, and a ring of
dummy units on VSS. Every top plate joins RAMP on met4, and each bit's
bottom plates join on met3 to a port at the array's edge. Bits 0 to 2 sit
next to their ports rather than at the centre of the array, which keeps
their routes short. Figure 4 shows the drawn core.

.. figure:: core_layout.png

   Figure 4. The drawn core (``make layout-picture``).

The core passes DRC in KLayout's and Magic's rules, matches its schematic in
LVS, and rises in capacitance at every code of both ranges at tt, ss_cold and
ff_hot (``signoff run signoff/core.toml``: SIGNOFF PASS). The switches and all
other blocks are not drawn yet.

10. Unmet items
===============

The following items are not met. Each is listed in ``signoff/pending``,
which CI prints.

* The V-to-I loop's DC gain is 37.6 dB at ff_hot and 1.62 V against the
  design's own 40 dB. Three attempts are recorded in design note 13. The
  phase margin and every frequency row are met there.
* At two crossings of process and passives outside the locked corners (ff
  with passives high, ss with passives low, 27 C and 1.8 V), the range margin
  reads 1.4% and 1.0% against 2%. The runs are recorded in the crossing runs.
* The period jitter estimate misses its stretch row (section 7).
* Only the core is drawn. The other blocks are simulated from their
  schematics with estimated wire loads.

The plots in this datasheet are made by ``make datasheet`` (``tools/plots.py``)
from the last ``signoff run signoff/weyro.toml``, except Figure 4, which
``make layout-picture`` makes from the drawn core.
