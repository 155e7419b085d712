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
0.5% at 27 C and 1.8 V at every process corner. At the trimmed code it holds
that frequency within 1.3% over -40 to 125 C and within 0.8% over 1.62 to
1.98 V, at the locked corners, and at the ten pairings of process and
passives on the circuit before the gate level of section 5.5 (corner
crossings document).

Equal mirrored currents charge and discharge a timing capacitor between a
low threshold VL and a high threshold VH, so the period is close to
2·C·(VH - VL)/I. A V-to-I bias (a five-transistor OTA driving an
nfet_01v8_lvt follower into a resistor) sets the bias current IB as VREF over
that resistor. Mirrored copies of IB give both ramp currents and, through two
grounded resistor legs, both thresholds. IB therefore cancels, and the
frequency rests on the capacitor and the two legs. Each leg is a series pair
of res_high_po and res_generic_po, proportioned so that the first-order
temperature coefficient of the frequency cancels. Two continuous-time
comparators set and reset a NAND latch, and an inverter chain drives CLK.
Each comparator takes its tail current from its own PTAT core, which holds
its delay over temperature.

The timing capacitor is a drawn MIM array (the core). It holds four 9.64 um
timing plates, a 6-bit binary bank of 2.40 um units (13.0 fF at typical), two
coarse capacitors, BC0 and BC1, of 62 units each, and a 5-bit spread bank of
31 units. Every bank bit, each coarse capacitor and every spread bit has an
nfet_01v8 switch to VSS of 0.42 um a unit, whose gate is fed through a
res_high_po resistor, at VDD when on and, when off, at a replica's level just
below threshold that holds the off unit's plate (section 5.5). The coarse
capacitors select one of three overlapping
trim ranges, and TRIM[5:0] selects the code within it. A separate digital
block, ``weyro_ctrl``, finds the range and code in production by counting
oscillator cycles against the tester's 1 MHz clock (``trim_search``), and in
spread-spectrum mode sweeps the spread code around its centre (``spread``,
section 10).

Every figure in this datasheet comes from one run of ``signoff run
signoff/weyro.toml`` on the committed sources, unless its section names
another run. All runs use fixed seeds and repeat exactly. The core is
simulated from its extracted layout (capacitance only) and every other block
from its schematic, with junction areas and estimated wire loads. Such
figures are marked *extracted core*. Figures marked *model* come from the
error-and-noise model of section 7, whose parameters come from block runs
with the extracted core at the same corner.

2. Pins
=======

The macro has the following pins.

========== ========= ====================================================
Pin        Direction Function
========== ========= ====================================================
VDD        supply    1.62 to 1.98 V
VSS        ground
VREF       input     0.6 V reference, high impedance (OTA gate)
TRIM0..5   input     fine trim code TRIM[5:0], 1.8 V CMOS, static in use,
                     0 = fastest code of the range
COARSE0    input     range select COARSE[0], 1.8 V CMOS, static in use
COARSE1    input     range select COARSE[1], 1.8 V CMOS, static in use
SPREAD0..4 input     spread code SPREAD[4:0], 1.8 V CMOS, changed only on
                     CLK rises, 16 (the centre) when the mode is off
CLK        output    4 MHz clock, rail to rail
========== ========= ====================================================

COARSE[1:0] is a thermometer code. COARSE0 switches in BC0 and COARSE1
switches in BC1. The three ranges are selected as follows.

=========== ====== ======================================================
COARSE[1:0] Range  Capacitance switched in
=========== ====== ======================================================
00          0      bank only (fastest range)
01          1      bank and BC0
11          2      bank, BC0 and BC1 (slowest range)
=========== ====== ======================================================

Code 10 is not used. It would switch in BC1 alone, which is a valid capacitor
setting but not one that the search or the rows cover.

The digital block ``weyro_ctrl`` holds the trim search (``trim_search``) and
the spread modulator (``spread``), and has the following ports.

=========== ========= ===================================================
Port        Direction Function
=========== ========= ===================================================
REF_CLK     input     tester clock, 1 MHz
OSC_CLK     input     the macro's CLK
RST_N       input     asynchronous reset, active low
START       input     a rising edge starts a search
MODE[1:0]   input     spread mode: 00 off, 01 triangular, 10 pseudo-random
                      (11 reads as off), any clock domain
COARSE[1:0] output    range select, to COARSE1 and COARSE0 of the macro
TRIM[5:0]   output    trim code, to TRIM5 to TRIM0 of the macro
SPREAD[4:0] output    spread code, to SPREAD4 to SPREAD0 of the macro
DONE        output    high when the search has finished and the code is held
=========== ========= ===================================================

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

4.1 Rows of the specification
-----------------------------

The table gives every row of the specification with its limit and its figure
at each corner (extracted core unless marked). A row with a temperature or
supply range in its definition runs at 27 C and 1.8 V at each process corner
and is then moved over that range at the trimmed code. Where a row holds
several values at a corner, the worst is given.

================================= ============== ========= ========= ========= =========
Row                               Limit          tt        ss_cold   ff_hot    State
================================= ============== ========= ========= ========= =========
Trimmed frequency error           within 0.5%    +0.16%    -0.09%    -0.06%    met
Range 0 code 0 above 4 MHz        at least 2%    31.6%     13.3%     63.2%     met
Range 2 code 63 below 4 MHz       at least 2%    34.2%     46.7%     12.7%     met
Drift, -40 to 125 C               within 3%      -1.24%    -1.22%    -1.12%    met
Supply, 1.62 and 1.98 V           within 1%      -0.38%    -0.73%    +0.16%    met
Monotonic (model)                 1              1         1         1         met
Largest step (model)              at most 0.8%   0.56%     0.62%     0.48%     met
Supply current                    at most 90 uA  77.3 uA                       met
OTA loop phase margin             at least 55    68.2 deg  72.5 deg  65.7 deg  met
Frequency at range 0 code 32      3.4 to 4.6 MHz 4.485 MHz                     met
Trim search finishes (co-sim.)    1              1         1         1         met
Error at the searched code        within 12.5%   +3.04%    +2.53%    +2.68%    met
Start-up settling                 at most 20 us  4.6 us    8.7 us    3.2 us    met
Model agreement                   within 0.5%    -0.11%    -0.19%    +0.10%    met
Range 0 code 0, 8 samples         at least 2%    30.3%                         met
Range 2 code 63, 8 samples        at least 2%    32.8%                         met
Drift (stretch)                   within 1%      -1.24%    -1.22%    -1.12%    missed
Period jitter (stretch, estimate) at most 100 ps 305 ps    336 ps    300 ps    missed
================================= ============== ========= ========= ========= =========

The supply current and the frequency at range 0 code 32 are specified at tt
only. The trimmed bench integrates with gear at a 1 ns step, which reads the
clock about 0.1% above trap at 0.5 ns (section 5.5). The co-simulation runs ``trim_search`` in Icarus with the transistor
circuit in ngspice at a window of 4 reference cycles and a count of 16, where
one count is 6.25%, so its row allows 12.5%. The start-up time is counted
from the later of the supply reaching its final value and the first of the
settled periods, for a 10 ns and a 100 us supply ramp (the worse is given).
The mismatch rows draw 8 fixed-seed samples at tt, and the worst sample is
given. Both stretch rows are missed at every corner. The drift stretch row
is discussed in section 6.1 and the jitter estimate in section 8.

The logic rows are judged once, without an analog corner.

================================= ================= ======================== =========
Row                               Limit             Figure                   State
================================= ================= ======================== =========
Logic bench (search and spread)   0 failures        0                        met
Reset test                        0 unknown outputs 0                        met
Flow, route violations            0                 0                        met
Flow, setup and hold, slow corner at least 0        77.02 ns, 0.226 ns       met
Flow, setup and hold, fast corner at least 0        79.10 ns, 0.160 ns       met
================================= ================= ======================== =========

4.2 Own rows
------------

The design's own rows hold the margins that the rows above rest on.

================================== ============== ========= ========= ========= =========
Own row                            Limit          tt        ss_cold   ff_hot    State
================================== ============== ========= ========= ========= =========
Half the bracketing gap            at most 0.5%   0.20%     0.27%     0.15%     met
Half gap and plates' charge move   at most 0.5%   0.20%     0.27%     0.15%     met
Overlap of adjacent ranges         at least 0     0.42%     0.45%     0.40%     met
VL at the trip, against static     within 1 mV    -0.16 mV  -0.07 mV  -0.41 mV  met
VH at the trip, against static     within 1 mV    +0.25 mV  +0.13 mV  +0.37 mV  met
OTA output margin, 1.62/1.98 V     at least 0.1 V 0.25 V    0.33 V    0.16 V    met
Loop DC gain, 1.62/1.98 V          at least 40 dB 43.1 dB   45.0 dB   37.6 dB   missed
cmp_high offset, -40 to 125 C      within 1 mV    +0.38 mV  +0.36 mV  +0.26 mV  met
Drift, kit's heads                 within 3%      -1.26%                        met
Drift, heads at body's coefficient within 3%      -2.54%                        met
Drift, commented head coefficient  within 3%      -2.64%                        met
================================== ============== ========= ========= ========= =========

The three drift rows of the heads bench run at tt only (section 6.4). The
loop DC gain row is marked out of reach after three recorded attempts
(design notes, section 13) and stays printed as missed. IB cancels in the
frequency, and the phase margin and every frequency row are met at ff_hot.

The pairing bench runs the range and overlap decks at the six pairings of
tt, ss and ff with resistors and capacitors both high or both low, at 27 C
and 1.8 V, and its rows take the worst pairing (extracted core, pairing bench
of ``signoff run``). Its figures at each pairing are in section 5.2.

================================== ============== ========= ======================== =========
Own row                            Limit          Figure    Worst pairing            State
================================== ============== ========= ======================== =========
Range 0 code 0 above 4 MHz         at least 2%    6.66%     ff, passives high        met
Range 2 code 63 below 4 MHz        at least 2%    6.76%     ss, passives low         met
Overlap of adjacent ranges         at least 0     0.37%     worst pairing and pair   met
================================== ============== ========= ======================== =========

Over 30 fixed-seed mismatch samples at tt, range 0 code 0 spreads by 1.10%
and range 2 code 63 by 1.16% (sigma over mean, range bench). The goals charge
three of these sigmas against the worst margins. The following table gives
the result.

=============================================== ============ ========= =========
Goal                                            Limit        Figure    State
=============================================== ============ ========= =========
Range 0 code 0, worst locked corner, less 3σ    at least 2%  10.05%    met
Range 2 code 63, worst locked corner, less 3σ   at least 2%  9.19%     met
Range 0 code 0, worst pairing, less 3σ          at least 2%  3.37%     met
Range 2 code 63, worst pairing, less 3σ         at least 2%  3.29%     met
=============================================== ============ ========= =========

5. Trim
=======

5.1 Ranges and steps
--------------------

Code 0 has every bank switch off and is the fastest code of its range. Every
range shares the one 63-unit bank, and ranges 1 and 2 add 62 and 124 units of
coarse capacitance. The period therefore grows nearly linearly with the
number of units switched in, from range 0 code 0 to range 2 code 63. Each
coarse capacitor is a few units smaller than the bank, so that code 0 of
each range lies above code 63 of the range below. Figure 1 shows the three
ranges at the three corners.

.. figure:: frequency_code.png

   Figure 1. Frequency against code for ranges 0, 1 and 2 at tt, ss_cold and
   ff_hot, each at its own temperature and supply: lines from the model,
   circles from the transistors with the extracted core (model bench of
   ``signoff run``).

The overlap at the locked corners, at 27 C and 1.8 V, is given below as the
worse of code 0 of each range against code 63 (the search's probe code) of
the range below (extracted core, overlap bench). Both pairs at each pairing
are in section 5.2.

=========== ==================== ==================== ==========
Corner      Overlap 0 to 1       Overlap 1 to 2       Worst
=========== ==================== ==================== ==========
tt          see 5.2              see 5.2              0.42%
ss_cold     see 5.2              see 5.2              0.45%
ff_hot      see 5.2              see 5.2              0.40%
=========== ==================== ==================== ==========

The largest step between neighbouring codes of any range is 0.62% (model,
ss_cold). A die therefore lies at most 0.31% from 4.000 MHz at its nearer
code, before the count's own resolution of 0.05%, whatever charge its off
units' plates held when it was trimmed, since the clock at a code moves by
no more than 0.001% between those charges once started (section 5.5). The
trimmed bench reads half the bracketing gap as at most 0.27% on the
transistors (ss_cold).

5.2 Range at the six pairings
-----------------------------

Process and passives come from separate steps, and a die can sit at any
pairing of the two. The following table gives the pairing bench at each
pairing, at 27 C and 1.8 V (extracted core, pairing bench of ``signoff
run``). The locked corners ss_cold and ff_hot run here as ss with passives
high and ff with passives low.

============ ================ ================= ================ ================
Pairing      Range 0 code 0   Range 2 code 63   Overlap 0 to 1   Overlap 1 to 2
============ ================ ================= ================ ================
tt, high     4.402 MHz, 10.0% 2.064 MHz, 48.4%  0.47%            0.46%
tt, low      6.728 MHz, 68.2% 3.612 MHz, 9.7%   0.40%            0.42%
ss, high     4.535 MHz, 13.4% 2.134 MHz, 46.7%  0.47%            0.45%
ss, low      6.919 MHz, 73.0% 3.730 MHz, 6.8%   0.37%            0.41%
ff, high     4.267 MHz, 6.7%  1.996 MHz, 50.1%  0.47%            0.46%
ff, low      6.528 MHz, 63.2% 3.494 MHz, 12.7%  0.39%            0.44%
============ ================ ================= ================ ================

The reach from range 0 code 0 to range 2 code 63 is 1 + N·s, where N = 187
units lie between them (63 in the bank and 62 in each coarse capacitor) and s
is the period step of one unit as a share of the fastest period. The table
gives the reach and the mean step s derived from the pairing figures above.

============ ======================== ========== ==========
Pairing      Period, code 0 to 63     Reach      s
============ ======================== ========== ==========
tt, high     227.2 to 484.4 ns        2.132      0.605%
tt, low      148.6 to 276.9 ns        1.863      0.461%
ss, high     220.5 to 468.6 ns        2.125      0.602%
ss, low      144.5 to 268.1 ns        1.855      0.457%
ff, high     234.4 to 500.9 ns        2.137      0.608%
ff, low      153.2 to 286.2 ns        1.869      0.464%
============ ======================== ========== ==========

The fastest code 0 is slowest at ff with passives high, where it still lies
6.66% above 4.000 MHz, and the slowest code 63 is fastest at ss with passives
low, where it lies 6.76% below. With three sigmas of mismatch charged, 3.37%
and 3.29% remain (section 4.2). The sf and fs pairings lie inside these six
(corner crossings document). The plates of 9.64 um, the coarse capacitors of
62 units and the ramp units of 9.55/10 set this balance (design notes,
sections 43 and 46). The spread bank's centre units are in place in every
figure of this section.

5.3 Trim search
---------------

The search first sets the range. It counts one window in range 0 at
TRIM = 63. If the count still exceeds the target, it moves to range 1, keeps
TRIM = 63 and counts one more window. If that count also exceeds the target,
it moves to range 2. It then sets TRIM by successive approximation from the
MSB, keeping a bit while the count exceeds the target (the oscillator is
still too fast). Finally it counts the code and its upper neighbour and keeps
the nearer count, with ties going to the lower code (code 63 has no upper
neighbour). Counting and decisions run on OSC_CLK. Only the window gate
crosses from REF_CLK, through a two-flop synchroniser, so each count can be
one cycle off. TRIM and COARSE change only on OSC_CLK rises, at the bottom of
the ramp.

The production settings are listed below.

============================ ====================================================
Setting                      Value
============================ ====================================================
WINDOW                       512 reference cycles (512 us)
TARGET                       2048 counts (0.05% a count)
Range probe code             63 in ranges 0 and 1
Search time                  at most 11 windows and 3 reference cycles (5.635 ms)
============================ ====================================================

The longest search belongs to a die that leaves range 0, which takes one
window more than a die that stays there. The search-rate bench (``make
trim-rate``, Icarus, WINDOW 512, TARGET 2048) reads at most 5630 reference
cycles against the 5635 above.

A rising edge of START while the search is idle or finished starts a search.
START is synchronised to OSC_CLK, so START held high through a reset also
starts a search when the reset is released. After reset, TRIM = 0 and
COARSE = 00, the fastest code, until a search ends. TRIM and COARSE have no
asynchronous reset. They are cleared on OSC_CLK rises while RST_N is low, so
OSC_CLK must run during reset.

5.4 Verification of the search
------------------------------

The search is verified as follows.

=================================== ============================================= =====================
Check                               What runs                                     Result
=================================== ============================================= =====================
Self-checking bench (``logic``)     89 dies at WINDOW 512, TARGET 2048, and the   0 failures
                                    spread modulator (tb_spread)
Reset test (``reset``)              Icarus, reset and restart in each range,      0 unknown outputs
                                    START again during a search, WINDOW 4
                                    and 512
Flow (``flow``)                     stock OpenROAD flow on sky130hd               0 route violations
Setup and hold, slow corner         ss, -40 C, 1.60 V, 5% derate                  77.02 ns, 0.226 ns
Setup and hold, fast corner         ff, -40 C, 1.95 V, 5% derate                  79.10 ns, 0.160 ns
Co-simulation (``cosim``)           transistors with WINDOW 4, TARGET 16          done at 3 corners
=================================== ============================================= =====================

The bench's dies cover the three corners at -3, 0 and +3 sigma of the
mismatch spread, dies placed half a count either side of both range
decisions, dies between two codes in every range, ties and both end codes,
with bank and coarse unit mismatch at three sigma. A case fails if the code
left is more than one count farther from the target than the nearer of the
two codes around it. The unit mismatch of the bank (0.3% a unit) is assumed,
because the extracted core carries no mismatch. The bench's oscillator at
each corner is a least-squares fit to the model's 192 codes of the run given
here, within 0.19% of the model at every code. That fit landed after the run,
so its 0 failures come from a later ``signoff sim signoff/weyro.toml logic``
on the fitted bench, and the run itself used provisional values set near the
planned ends of the trim, also with 0 failures.

The co-simulated search left range 0 at tt and at ss_cold and range 2 at
ff_hot, and raised DONE between 43.3 and 47.3 us into the run. The flow
synthesises ``weyro_ctrl`` (both blocks) into 8453 um2 of cells at 46%
utilisation, with OSC_CLK constrained at 100 ns and REF_CLK at 1000 ns.

5.5 Off units' plates
---------------------

The bottom plate of a unit whose switch is off floats on that switch. Its
gate sits at VGK rather than at VSS: a replica of the wide switches (360 um,
0.5 uA from PB) sets VGK just below threshold, so that every off switch
carries about 0.5 nA for each unit of width. Its channel pulls the plate
down over the top of the swing and conducts back at the bottom, and the
plate settles where the two balance, 76 to 77 mV below VSS at the bottom of
the ramp at the three corners at 27 C (trimmed bench), a level that rests
on the channel's exponential law and the swing, not on the current. A plate
leaves any charge that it holds, after a power-up or a switch-off, within
about 15 us (the whole circuit from an operating point with RAMP at 0 V, tt,
extracted core, with the replica at a third of its current and width, the
same current a unit), so a code keeps one clock in the trim search and in
use. The channels' exchange in the turns of the ramp
raises the clock by about 0.2%, at trim and in use alike, and the model
counts it (section 7).

The own row trim_plate_charge starts the whole circuit at the kept code from
three charges of the off plates (after a power-up, RAMP at 0 V; after a
switch-off at the bottom of the ramp, RAMP held just below VL; and settled
by a run of the core and switches alone), reads each clock 20 to 26 us after
its start, and adds the largest move between them to half the bracketing
gap. The following table gives it (trimmed bench of ``signoff run``,
extracted core).

=========== ============ ===================== ============= ============
Corner      Kept code    Clock at the three    Half the gap  Row, at most
                         charges                             0.5%
=========== ============ ===================== ============= ============
tt          range 0, 58  +0.066%, +0.067%,     0.196%        0.197%
                         +0.067%
ss_cold     range 0, 22  -0.177%, -0.176%,     0.274%        0.274%
                         -0.177%
ff_hot      range 2, 12  -0.152%, -0.153%,     0.147%        0.147%
                         -0.152%
=========== ============ ===================== ============= ============

The clocks are trap-integrated at a 0.5 ns step, whose halving moves them by
0.008%, so they read about 0.1% below the trimmed bench's own gear runs at
1 ns.

6. Temperature and supply
=========================

6.1 Drift
---------

Figure 2 shows the trimmed frequency over temperature and supply at the three
corners. The trimmed bench kept range 0 code 58 at tt, range 0 code 22 at
ss_cold and range 2 code 12 at ff_hot.

.. figure:: drift_supply.png

   Figure 2. Frequency at the trimmed code against temperature (1.8 V) and
   supply (27 C), extracted core, trimmed bench of ``signoff run``.

The drift against 27 C is given below (extracted core, trimmed bench).

=========== ========= ========= ========= =========
Corner      -40 C     0 C       85 C      125 C
=========== ========= ========= ========= =========
tt          -0.71%    -0.12%    -0.43%    -1.24%
ss_cold     -0.77%    -0.16%    -0.39%    -1.22%
ff_hot      -1.12%    -0.28%    -0.14%    -0.71%
=========== ========= ========= ========= =========

The binding row of 3% holds with a margin of 1.8%. The stretch row of 1% is
missed at all three corners, by up to 0.24%. At the ten pairings of tt, ss,
ff, sf and fs with passives high and low the trimmed die drifts by at most
-1.25% (sf with passives high, 125 C), and 40 mismatch samples at five
pairings by at most -1.75% (``make crossings``, extracted core, recorded in
the corner crossings document, on the circuit before the off switches'
gate level of section 5.5). The drift rests on the loop delay, which
still rises hot (section 6.5), and on the two legs' bodies, with only 11% of
RH in heads (section 6.4).

6.2 Supply
----------

At 27 C the trimmed frequency moves by -0.38% and +0.33% at tt, -0.73% and
+0.50% at ss_cold, and -0.06% and +0.16% at ff_hot, at 1.62 and 1.98 V
against 1.8 V (extracted core, trimmed bench). The crossing runs, on the
circuit before the gate level of section 5.5, read at most -0.73% at the ten
pairings (ss with passives high) and -0.77% over the
mismatch samples. At 1.62 V the charge source has less headroom at the top of
the ramp, where VH now sits near 1.04 V, and the loop delay grows by up to
1.07 ns (section 6.5).

6.3 Supply current
------------------

The macro draws 77.3 uA at tt, 1.8 V and 27 C at range 0 code 32 (extracted
core, osc bench), of which the off switches' gate level takes 0.5 uA, against the 90 uA limit. The limit applies at typical only.
Low passives raise every bias current, and the crossing runs read 94.8 uA at
ss with passives low at 27 C and 1.8 V, on the circuit before the gate level
of section 5.5, which adds 0.5 uA.

6.4 Head resistance
-------------------

A res_high_po resistor in the kit's ngspice models is a head resistor in
series with a body resistor. The body has tc1 = +0.514e-3/K, tc2 = 1.22e-6/K²
and tnom = 30 C, and the head has no temperature coefficient. The kit's model
file also carries a head model that is commented out and marked as still to
be verified, with tc1 = -4.3e-4/K and tc2 = 12e-6/K². The legs keep few
heads, so that the drift holds whichever head model holds on silicon. The
table below gives each leg at tt with nominal passives and 5 uA through it
(heads bench of ``signoff run``, schematic legs).

======== ============== ======================
Leg      Resistance     Share in heads
======== ============== ======================
RH (VH)  191.94 kOhm    11.05%
RL (VL)  111.64 kOhm    0.20%
======== ============== ======================

The heads bench (``tools/heads.py``, ``make heads``) trims the die at tt
three times, each in a copy of the netlist whose res_high_po heads follow
one model: the kit's, the body's coefficient, and the kit's commented
coefficient. The product netlist is not changed. The following table gives
the drift against 27 C (extracted core).

======================================== ========= ========= ========= =========
Heads                                    -40 C     0 C       85 C      125 C
======================================== ========= ========= ========= =========
Kit (no coefficient)                     -0.71%    -0.13%    -0.44%    -1.26%   
Body's coefficient                       -0.07%    +0.16%    -1.15%    -2.54%   
Kit's commented coefficient              -2.56%    -0.61%    -0.68%    -2.64%   
======================================== ========= ========= ========= =========

Each model holds the binding 3% row, the worst at -2.64% with the commented heads at 125 C. At sf with
passives high, the worst drift pairing, the three models read -1.25%, -2.55%
and -2.69% (``make crossings``, before the gate level of section 5.5). The
heads are no lever for the stretch
row, which the body's and the commented models miss.

6.5 Loop delay
--------------

The comparators and the latch take time to respond once the ramp crosses a
threshold, so each period holds 2·(tdL + tdH) in which the ramp runs past VH
and VL. The delay bench (``tools/delay.py``) measures that time in the whole
circuit at the sf and fs pairings with passives high and low, at codes 0 and
63 of the fastest and slowest ranges, which the locked corners never run
with slow PMOS hot. The table gives its worst figures (extracted core, delay
bench of ``signoff run``).

========================================== ========== ================================== =========
Figure                                     Limit (ns) Worst                              State
========================================== ========== ================================== =========
Movement from 27 C over -40 to 125 C       within 1   +1.93 ns, sf high, code 0, 125 C   missed
Movement from 1.8 V at 1.62 and 1.98 V     within 0.5 +1.07 ns, sf low, code 63, 1.62 V  missed
========================================== ========== ================================== =========

The delay is 26 to 52 ns over these settings. It rose by 11.3 ns from 27 to
125 C before the comparators were rebuilt, and both rows stay missed after
three recorded attempts (design notes 38 to 40 and 42). Each nanosecond
is about 0.4% of the period, so the drift and supply rows above carry it.

7. Error-and-noise model
========================

The model (``tools/period_model.py``) computes the period at every code of
the three ranges from block simulations at the same corner:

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
VL, VH                 bias and thresholds, operating point
IC(V), ID(V)           ramp cell, DC sweep of RAMP in each direction
Cup, Cdown             extracted core and switches at every code of each range,
                       charge of a ramp between the thresholds in each direction,
                       from the off plates' settled level (section 5.5), which a
                       run of the core and switches alone finds first
Qup, Qdown             comparators, ramp cell and wiring on RAMP, charge at the
                       slope of range 1 code 32 less the ramp cell's DC current
tdH, tdL, QH, QL       comparators, latch, clock buffer and ramp cell on an ideal
                       ramp at the slopes of codes 0 and 32 of each range and of
                       range 2 code 63, interpolated between them; QH and QL
                       add the charge that the core's own ramp returns in each
                       turn beyond a threshold, the off switches' channels'
                       exchange
Ron_b                  switches, DC drop at 1 uA
====================== ==========================================================

The block figures at each corner are listed below (model bench of ``signoff run``,
extracted core). QH and QL hold the core's own turn charges.

================================ ========== ========== ==========
Figure                           tt         ss_cold    ff_hot
================================ ========== ========== ==========
VL                               0.602 V    0.562 V    0.659 V
VH                               1.031 V    0.960 V    1.086 V
Core at range 0 code 0           1.650 pF   1.812 pF   1.501 pF
Core at range 2 code 63          3.810 pF   4.443 pF   3.250 pF
Load time, rising                10.25 ns   11.25 ns   9.23 ns
Load time, falling               10.73 ns   11.59 ns   9.76 ns
tdH at range 0 code 0            9.23 ns    9.93 ns    8.88 ns
tdL at range 0 code 0            7.40 ns    8.50 ns    6.80 ns
QH at range 0 code 0             8.82 fC    6.52 fC    11.26 fC
QL at range 0 code 0             -10.02 fC  -8.14 fC   -14.34 fC
================================ ========== ========== ==========

The model is compared with the whole circuit on the transistors (extracted
core) at codes 0, 31, 32 and 63 of each range, each corner at its own
temperature and supply. The table gives the model's error against the
transistors.

======= ======== ======== ======== ======== ======== ======== ======== ======== ======== ======== ======== ========
Corner  0/0      0/31     0/32     0/63     1/0      1/31     1/32     1/63     2/0      2/31     2/32     2/63
======= ======== ======== ======== ======== ======== ======== ======== ======== ======== ======== ======== ========
tt      -0.10%   -0.11%   -0.10%   -0.04%   -0.05%   -0.06%   -0.06%   -0.03%   -0.04%   -0.05%   -0.05%   -0.05%
ss_cold -0.18%   -0.19%   -0.18%   -0.10%   -0.10%   -0.10%   -0.09%   -0.06%   -0.05%   -0.06%   -0.05%   -0.04%
ff_hot  -0.08%   -0.02%   -0.07%   +0.10%   +0.01%   +0.03%   -0.01%   +0.08%   +0.01%   +0.03%   -0.01%   -0.03%
======= ======== ======== ======== ======== ======== ======== ======== ======== ======== ======== ======== ========

Column headings give range and code. The model leaves out the kick of each
comparator when it releases, which the load charge counts on one side of the
threshold only. Its largest errors are at range 0 code 0, where RAMP carries the least
capacitance.

8. Period jitter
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
below which slow noise is counted as frequency wander, to 1 GHz. The table
gives the worse CLK edge at range 2 code 63, the worst code, with its parts
(jitter bench of ``signoff run``).

========= ============= ======= ========== =========== =======
Corner    Period jitter Ramp    Thresholds Comparators PB
========= ============= ======= ========== =========== =======
tt        306 ps        98 ps   109 ps     238 ps      125 ps
ss_cold   337 ps        120 ps  132 ps     217 ps      186 ps
ff_hot    299 ps        79 ps   94 ps      261 ps      79 ps
========= ============= ======= ========== =========== =======

At range 0 code 0 the estimate reads 148, 156 and 153 ps. The short gain stages of the flat loop delay raised the comparators' part from 188 ps at tt (design notes, section 44). The estimate
misses the stretch row's 100 ps at every corner. Halving the comparators'
part needs about four times their current, because it falls as the square
root of their input pairs' gm at a fixed bandwidth. The 90 uA supply row does
not allow that (design notes, section 27).

9. Start-up
===========

The oscillator starts from a supply ramp without any reset or initial
condition. Figure 3 shows the frequency period by period at tt for both supply
ramps. After the 10 ns ramp it settles within 1% of its final period 4.6 us
after the supply at tt, 8.7 us at ss_cold and 3.2 us at ff_hot. After the
100 us ramp it is settled when the supply reaches its final value at every
corner (0 us).

.. figure:: startup.png

   Figure 3. Frequency period by period after a 10 ns and a 100 us supply
   ramp, tt, range 0 code 32, extracted core (startup bench of ``signoff
   run``).

10. Spread-spectrum mode
========================

In spread-spectrum mode the clock is swept around its trimmed frequency by
stepping a spread bank of the core's own units on RAMP. The bank holds 31
units in five binary bits, SPREAD[4:0], each with a switch and gate resistor
like the trim bank's. With the mode off the code rests at its centre, 16, so
the trimmed frequency is the centre of the sweep, and the trim search holds
the code there while it runs. The period is linear in the units switched in,
so a sweep that holds every level equally long and is symmetric about the
centre has the centre's mean period.

10.1 Profiles
-------------

The modulator ``spread`` in ``weyro_ctrl`` drives SPREAD[4:0]. Each level is
held for D cycles of OSC_CLK and changes only on an OSC_CLK rise, at the
bottom of the ramp, where an off unit's plate sits about 80 mV below VSS
(section 5.5), so a unit that turns on there moves little charge. The
profiles are listed below, with A the amplitude in levels.

=============== ==============================================================
MODE[1:0]       Profile
=============== ==============================================================
00 (and 11)     off, code 16
01              triangular: 17, 18 ... 16 + A, 16 + A - 1 ... 16 - A,
                16 - A + 1 ... 16, 4A levels a sweep, each end once
10              pseudo-random: the 31 states s of a 5-bit maximal-length
                sequence (x^5 + x^3 + 1) from the state after 16 to 16, each
                mapped to 16 + round(A·(s - 16)/15), halves away from zero
=============== ==============================================================

The pseudo-random map is odd about the centre, so its 31 levels also average
exactly 16 for any A. A new MODE, and a new amplitude after a trim, is taken
only when a sweep ends at the centre, so every sweep is whole and symmetric.
A change between off and triangular steps by one level. The pseudo-random
profile steps between the mapped levels of consecutive states, up to 2A
levels, and its first level after the centre is 16 - A. MODE passes a
two-flop synchroniser. While a search runs, the code walks back to 16 by one
level a cycle and stays there, and a fresh sweep starts when the search ends.
Under reset the code is set to 16 on every OSC_CLK rise.

10.2 Amplitude and modulation rate
----------------------------------

A unit's share of the period falls along each range and from range 0 to
range 2, so A is taken from the range and TRIM[5:4], and D = 105 // A, which
keeps a triangular sweep near 420 cycles (about 10 kHz at 4 MHz), above the
9 kHz resolution bandwidth of the measuring receivers below 30 MHz. The table
gives A, D and the triangular sweep's rate at 4.000 MHz.

========= ============ ============ ============ ============
Range     TRIM 0 to 15 TRIM 16-31   TRIM 32-47   TRIM 48-63
========= ============ ============ ============ ============
0         6, 17, 9.8   7, 15, 9.5   7, 15, 9.5   8, 13, 9.6
1         8, 13, 9.6   9, 11, 10.1  9, 11, 10.1  10, 10, 10.0
2         10, 10, 10.0 11, 9, 10.1  11, 9, 10.1  12, 8, 10.4
========= ============ ============ ============ ============

Each entry reads A, D and the rate in kHz. The pseudo-random sweep lasts
31·D cycles.

10.3 Depth and mean
-------------------

The depth is the frequency at each end of the sweep against the mode-off
frequency. The following table gives it from the model at codes 0, 31, 32
and 63 of every range (24 values at each corner), and from the
co-simulation of ``spread`` in Icarus with the whole circuit at code 0 of
range 0 and code 63 of range 2, one level a period over one triangular
sweep (model and spread benches of ``signoff run``, extracted core).

=========== ====================== ====================== ==================
Corner      Model, ends (%)        Co-simulation, ends    Co-simulation,
                                   (%)                    sweep mean (%)
=========== ====================== ====================== ==================
tt          +3.07 to +3.35,        +3.35 and -3.13,       +0.049, +0.027
            -3.07 to -3.35         +3.28 and -3.03
ss_cold     +3.28 to +3.81,        +3.83 and -3.54,       +0.043, +0.024
            -3.28 to -3.81         +3.49 and -3.24
ff_hot      +2.67 to +3.05,        +2.83 and -2.69,       +0.056, +0.040
            -2.67 to -3.05         +3.01 and -2.76
=========== ====================== ====================== ==================

Every end lies within the own rows of 2.5 to 4%, and every sweep's mean
frequency lies 0.02 to 0.06% above the mode-off frequency (row 0.1%). The
fast end reads more than the slow one, because the period is linear in the
units. The co-simulation runs the triangle from reset, measures the second
whole sweep, since the first switching of a unit after its start also moves
the charge that its plate took at the operating point (design note 47), and
reads the mode-off clock 5 us after the sweep, once the plates of the bits
that its last step turns off have settled. It steps one level a period, 8
to 17 times as often as the production dwell; each step returns a switch's
gate charge to VGK, which accounts for part of the mean's offset (design
note 51).

10.4 Spectrum
-------------

The model computes CLK's edge times over 20 whole sweeps at the production
dwell and reads the spectrum as a swept analyser with a Gaussian resolution
filter, 9 kHz wide at 6 dB around the fundamental and 120 kHz around the
25th harmonic, summing the power of the lines in the filter (an
average-power reading; a peak or quasi-peak detector reads differently). The
peak reduction is the mode-off clock's reading over the spread clock's
highest. The table gives it over the check codes of every range.

=========== =============== =============== =============== ===============
Corner      Triangular,     Pseudo-random,  Triangular,     Pseudo-random,
            fundamental     fundamental     25th harmonic   25th harmonic
            (dB)            (dB)            (dB)            (dB)
=========== =============== =============== =============== ===============
tt          10.89 to 11.23  7.07 to 11.17   14.71 to 16.59  14.52 to 16.41
ss_cold     10.61 to 11.64  6.86 to 11.51   14.89 to 15.88  14.06 to 15.95
ff_hot      10.38 to 10.61  7.12 to 10.24   15.34 to 16.53  15.05 to 17.31
=========== =============== =============== =============== ===============

The triangular profile meets its own row of 10 dB at every check code and
corner. The pseudo-random profile misses it at most codes and is listed as a
missed stretch figure (design note 49). At the 25th harmonic each level is
wider than the 120 kHz filter, and both profiles read 14 to 17 dB.

The dwell constant SWEEP was chosen on the same equation with a period linear
in the level, at the smallest unit share of range 0 (A = 6, 0.449% a level,
ff_hot) and of range 2 (A = 12, 0.238% a level). The following table gives the
triangle's reduction at the fundamental and its rate at 4.000 MHz
(``python3 tools/spectrum.py``, model).

========= ====================== ====================== =================
SWEEP     A = 6, 0.449% a level  A = 12, 0.238% a level Rate (kHz)
========= ====================== ====================== =================
60        8.38 dB                8.23 dB                16.7
80        9.01 dB                9.18 dB                12.8 to 13.9
105       10.43 dB               10.40 dB               9.8 to 10.4
130       11.35 dB               11.56 dB               7.9 to 8.3
========= ====================== ====================== =================

SWEEP = 105 is the largest value that keeps every amplitude's sweep rate
above the 9 kHz resolution bandwidth. Figure 4 shows the reading at the die
that the search trims at tt.

.. figure:: spread_spectrum.png

   Figure 4. Analyser reading around the fundamental (9 kHz resolution
   bandwidth) and the 25th harmonic (120 kHz) of the mode-off clock and of
   both profiles, trimmed die at tt, model (model bench of ``signoff run``).

11. Layout
==========

The core is drawn by ``layout/core.py`` (klayout.db) and measures 74.6 um by
217.2 um. It holds four 9.64 um timing plates, two at each end, and the bank,
coarse and spread units of 2.40 um in a grid of 12 columns and 29 rows
shielded by VSS on met3, with 128 dummy units on VSS. Every top plate joins
RAMP on met4, and each bit's bottom plates join on met3 to a port at the
array's edge. Bits 4 and 5 of the bank, spread bits 3 and 4 and the coarse
capacitors fill pairs of rows on either side of bank bit 3 in the centre
row, so each is common-centroid. Bits 0 to 2 of each bank sit in a small
block beside their ports at the left edge, with bit 3 of the bank, and the
others have buses at the right edge. Each bit's bottom-plate route is drawn
to its unit count, so that the off residual of every bit scales with its
units. Figure 5 shows the drawn core.

.. figure:: core_layout.png

   Figure 5. The drawn core (``make layout-picture``).

The core passes DRC in KLayout's and Magic's rules, matches its schematic in
LVS (222 devices and 15 ports), and rises in capacitance at every code of the
three ranges and every spread code at tt, ss_cold and ff_hot (``signoff run signoff/core.toml``:
SIGNOFF PASS). The switches and all other blocks are not drawn yet.

12. Unmet items
===============

The following items are not met. Each is listed in the pending list, which
CI prints (``make pending``).

* The V-to-I loop's DC gain is 37.6 dB at ff_hot and 1.62 V against the
  design's own 40 dB, and 38.3 and 38.8 dB at ff, 125 C and 1.62 V with
  nominal and high passives (crossing runs). The row is out of reach after
  three recorded attempts (design notes, section 13). The phase margin and
  every frequency row are met there.
* The loop delay moves by up to +1.93 ns over temperature and +1.07 ns over
  supply against the own rows of 1 and 0.5 ns, and by +1.69 to +3.07 ns and
  +0.84 to +1.31 ns in eight mismatch samples of the circuit before the gate
  level of section 5.5 (section 6.5). Both rows are missed after three
  recorded attempts.
* The drift stretch row (1%) is missed by up to 0.24% at the three corners
  and at six of the ten pairings (section 6.1).
* The period jitter estimate misses its stretch row, 300 to 336 ps against
  100 ps (section 8).
* The pseudo-random spread profile reads 6.9 to 11.5 dB of peak reduction at
  the fundamental against the triangle's 10 dB, a stretch figure (section
  10.4).
* Only the core is drawn. The other blocks are simulated from their
  schematics with estimated wire loads.

The sign-off run given here ends SIGNOFF OPEN, with the loop DC gain row and
the two loop-delay rows as its open items. The plots in this datasheet are made by ``make datasheet``
(``tools/plots.py``) from the last ``signoff run signoff/weyro.toml``, except
Figure 5, which ``make layout-picture`` makes from the drawn core.
