.. ---------------------------------------------------------------------------
.. design_notes.rst         design failures met, causes and fixes
.. ---------------------------------------------------------------------------

==================
weyro design notes
==================

Each note records a failure met while the design was built, its cause and
its fix. Figures are schematic simulations unless a note says otherwise, and
each names the bench that gave it.

1. Comparator delays four times over budget
===========================================

The first comparators took 14.3 ns (high) and 8.6 ns (low) at the ramp slope
of code 0 (cmp_delay at tt, with a stand-in bias), against a budget of 10 ns
for the sum. The input pairs and gain stages were wide, so the gain-stage gate
and the first-stage output carried tens of femtofarads, and the timing edge of
each comparator was the slow one, pulled by the 5 uA current-source load.

The devices were shrunk, and the ramp was moved to the D2 side of each pair,
so that a ramp crossing its threshold turns the gain device on and the timing
edge is pulled by that device. cmp_delay then read 3.5 ns for each comparator
at the code-0 slope, 7.0 ns for the sum.

2. Figures lost between runs of one deck
========================================

The range bench first computed its margins from vectors of the run at code 0
after the run at code 63. Each run opens a new plot, so the vectors were gone
and the margins were not printed. The frequencies now travel between runs as
shell variables. Measurements in the netlist (``.meas ... from=t_first``)
were not used, because ngspice's compatibility mode does not substitute one
measurement into another there.

3. Frequency measurement too slow
=================================

osc first ran with a 0.1 ns print step, which ngspice also takes as its
largest time step, and needed 34 s for 10 us. With a 1 ns step the frequency
agreed to five digits (4.0994 MHz both ways, osc at tt with a stand-in bias)
in 11 s.

4. False operating point from the follower's well junction
==========================================================

With the kit's p-well to deep n-well diode on the follower source, the
operating point converged through gmin stepping to a state in which the
currents did not add up (10 uA missing) and IB read 17.7 uA. The junction is
held as a fixed 0.2 pF estimate of its capacitance instead, which is what it
contributes to the loop.

5. Follower body at ground
==========================

With the follower's body at VSS the added threshold pushed its gate up, and
the OTA output margin (Vsd less Vdsat of the output device) fell from 0.24 V
to 0.15 V at ss_cold and below zero at ff, 125 C. The follower sits in an
isolated p-well with its body at its source (bias_op at the three corners).

6. Threshold legs balanced on their own coefficients
====================================================

RH was first cut with 114 high_po segments, which cancels the resistors' own
first-order coefficient in dV. The frequency still drifted +0.6% cold and
-2.2% hot, because the two leg currents move against the ramp copy with their
different Vsd. 220 segments cancel that as well (bias_op, dv_drift within
-0.17% and -0.47% at tt).

7. Loop bench on a copy of the cell
===================================

The loop bench first broke the V-to-I loop in a copy of vtoi's devices, since
a deck cannot cut a net inside an instance, and a test compared the copy with
the cell. vtoi now brings the OTA output (GATE) and the follower gate (FG) out
as two ports, which the top cell joins, so the bench breaks the loop in the
cell itself.

8. Trim range misses the fast corner
====================================

The first full sign-off run put 4.000 MHz at code 30 at tt and code 9 at
ss_cold, but code 63 still ran at 4.108 MHz at ff_hot (trimmed bench, 27 C and
1.8 V), so that die could not be trimmed. dV/IC falls by 13% with passives low
and the MIM capacitance by 11%, so the fast corner is about 29% above typical
while the slow corner is 17% below. The bank ratio of 1.9 was large enough,
but the codes were centred on the typical die.

The period was fitted as a slope in C plus a delay term at each corner from
codes 0 and 63 (range), and the fixed capacitor was cut from 2.09 pF to
1.96 pF (four 15.5 um plates) with the 29.6 fF unit kept. range then read
5.0% of margin at code 0 at ss_cold and 4.7% at code 63 at ff_hot, and the
trimmed bench found codes 4, 23 and 56 at ss_cold, tt and ff_hot.

9. Mirror units in weak inversion
=================================

Eight mismatch samples at tt spread code 0 from 5.0 to 6.5 MHz (range bench).
The 5 uA mirror unit (pfet_01v8_lvt, 8/1) ran in weak inversion with a
copy-to-copy sigma of 6.4%, so dV, a difference of two copies, had a sigma of
6.8% (bias_op with 8 samples), and the comparators' tiny devices added offsets
near 15 to 20 mV each (cmp_delay with 8 samples).

The unit was moved to pfet_01v8_lvt 4/4 in strong inversion (copy sigma 1.5%),
which no longer fits under the follower at ss_cold. vtoi therefore keeps its
wide weak-inversion head on the follower and carries half its current through
an nfet 4/4 step to a single PB diode, because only the ratios of the PB copies
set the frequency. The sink mirror moved to nfet 4/4 devices with a 1:2 step.
The comparators were enlarged (cmp_low pair 16/1 in two fingers, cmp_high pair
10/1, strong-inversion loads), which brought the offset sigma to 2 to 3 mV
(cmp_delay with 8 samples). dV/IC now has a sigma of 2.1% (bias_op with 8
samples), and the spread of code 0 over 8 samples fell to a sigma of 3.5%
(range), which still leaves the three-sigma goals of the range unmet.

10. Comparator delay traded for offset
======================================

The enlarged comparators are slower. cmp_delay at tt reads 4.1 ns (high) and
7.0 ns (low) at the code-0 slope, 11.4 ns together against the 10 ns share of
the plan, and 13.2 ns at the code-63 slope. Variants that met 10 ns did so by
tripping early through a built-in offset, which grew to 65 mV at ff_hot and
stopped the high comparator there, so they were rejected. The longer delay is
charged in the core's sizing, and the drift stays within -1.4% and +1.8%
(trimmed at the three corners).

11. Supply current near its limit
=================================

The strong-inversion mirrors and the split bias head first took the macro to
88.8 uA at tt (osc). One unit was taken out of the sink reference (1:2 nfet
step) and one out of cmp_low's tail, which brought it to 78.2 uA.

12. Mirror copies too small for the mismatch budget
===================================================

With 4/4 pfet_01v8_lvt copies on PB, dV/IC had a sigma of 1.9% at tt (bias_op,
30 samples), against the 1.0% that the range's mismatch budget allows. dV is
the difference of two leg copies and carries their mismatch about 2.2 times.
Every frequency-setting copy (both legs, the charge source, the sink
reference and the PB diode) is now a 10/10 unit at the same 5 uA, and the sink
mirror moved to 10/10 nfets. bias_op then read a sigma of 0.80%. The larger
gates also hold PB against the comparators' kick.

13. V-to-I gain and headroom at ff, 125 C and 1.62 V
====================================================

The OTA output device had 36 mV beyond Vdsat at ff, 125 C, 1.62 V, and the loop
17 dB of DC gain (loop and bias_op with the supply at both ends). Even at tt the
gain was only 27 to 32 dB, because the input pair was an lvt pfet of 1 um
length. Three attempts were run on the loop bench at tt, ss_cold and ff_hot,
at 1.62 and 1.98 V:

1. Pair 24/3 and a follower four times wider (1600/0.5, so its gate sits
   about 60 mV lower when hot): margin 0.11 V, gain 29.9 dB at ff_hot and
   1.62 V, 38.8 dB at tt.
2. Pair 16/8, loads 4/8 and a follower six times wider (2400/0.5): margin
   0.16 V, gain 37.6 dB at ff_hot and 1.62 V, 43 to 46 dB elsewhere. Kept.
3. Pair 24/12, or loads of 1/8 and 1/16 with a follower eight times wider:
   the pair's output conductance when hot did not fall with length (35.2 dB),
   and the longest loads moved the follower gate up by 0.2 V at ff_hot
   (25.9 to 30.3 dB).

The larger follower well added about 0.4 pF at SRC and took the phase margin
to 56 degrees, so the compensation grew from 0.8 to 1.3 pF (66 to 72 degrees).
The own row loop_dc_gain stays missed at ff_hot and 1.62 V with 37.6 dB. The
five-transistor OTA loses gain there because its pair nears the edge of
saturation when hot and at the low supply.

14. Range bench stuck at a balanced latch
=========================================

One of eight mismatch samples of range printed no frequency. Its operating
point had settled with RAMP at VL, cmp_low balanced and the latch half way, an
unstable state that the noiseless transient never left. The whole-circuit
benches now start the ramp at 0.2 V with an initial condition. The start-up
bench keeps its dead supply and no initial conditions.

15. Comparator kick through PB
==============================

At ss_cold PB dipped by 4.8 mV for about 40 ns each time cmp_low tripped, and
both legs followed, so VL and VH sat 1.1 and 1.6 mV above their static values
when the ramp next crossed them (trip bench, and a run that printed VL, VH and
PB over a period). The aggressor was cmp_low's gain-stage load, gated by PB,
whose drain swung through triode. Both comparators were rebuilt with a
clamp pair that keeps D2 near its trip level, a capacitor on the tail, and a
gain stage whose load comes from a replica of the gain device biased at D1.
PB now carries only the input tails and a reference copy whose drains stay in
saturation. PB ripple fell to 35 to 84 uV and the threshold errors at the trip
to 0.39 mV at most (trip at the three corners). The trip is balanced at every
corner and temperature (systematic offsets within 0.41 mV), and the offset
sigmas are 1.27 mV (high) and 1.88 mV (low) with 30 samples. The price is
speed: the delay sum at the code-0 slope grew from 11.4 to 15.3 ns at tt.

16. Timing capacitor of small units
===================================

The first split core built its timing capacitor of the 2.72 um bank unit, so
that every ratio held at the capacitor corners. The kit's edge term moves such
a unit by +19/-17%, where a 15 um plate moves by +13/-12%, and the range runs
at the six pairings put fast code 0 between 3.77 and 6.67 MHz (range through
pairing_run, 27 C and 1.8 V). Sized from the period equation fitted at each
pairing, no unit-built core kept 2% of margin with each range at most 1.5 and
the coarse capacitor no larger than the probe code, while plates reached
about 2 to 3%. The timing capacitor is now four plates, the ring around the
bank is a dummy ring on VSS, and the coarse capacitor is still built of
units.

17. Coupled floating plates
===========================

The first drawn bank stepped from 0.36% to 1.10% of C at tt (bank bench,
extracted). An off bit's floating plate coupled to its neighbours' nets by up
to 9 fF, so each step depended on the state of the other bits. A VSS met3 grid
now surrounds every unit, each row holds one net, and the channel tracks of
different nets are shielded. Couplings between bank nets fell to 0.11 fF at
most. The bits B0 to B2 moved into a block beside their ports, because a
route from the array's centre would have loaded B0 with about 3.6 fF, more
than its own wiring share. The estimated route loads in the switches cell had
been equal for every bit, which weakened B0 by about 3%, and are now drawn in
proportion to the unit count. The largest step is now 1.05 times the mean at
tt and ss_cold and 1.12 times at ff_hot.

18. Core sized on the extracted array
=====================================

The grid doubled the ground capacitance of every bottom plate, so an off unit
still adds about 13% of a unit and code 0 carries about 0.49 pF of residue
and wiring. The unit was cut from 2.72 to 2.64 um, which keeps the largest
frequency step under 0.8% at the high capacitor corner, and the plates were
cut to 13.1 um, which centres the two ranges on the pairings with their
margins near 5%. range then read 5.9% at code 0 (ss_cold) and 4.4% at code 63
(ff_hot), and overlap 1.5 to 1.8% (extracted core, schematic elsewhere).

19. Coarse-count check of the trim search bench
===============================================

After the bench's oscillator model moved to the drawn core's figures, a die
placed one count below the range decision ended at code 31 of the fast range
with a window count of 16, 7.2% off, where the check allowed one count and the
local step (6.95%). Each window can read one count off, and the last two
windows both decide the code, so the coarse-count allowance is now two counts
and the local step, the same as at production sizes and within the
co-simulation row.

20. Comparator delay over temperature and supply
================================================

With their currents flat over temperature, the rebuilt comparators' devices
in weak inversion lost gm as the temperature rose, and the delay sum at the
code-0 slope grew from 13.6 ns at -40 C to 18.0 ns at 125 C at tt
(cmp_delay). The trimmed frequency fell by about 2% at 125 C at every corner,
and at ss_cold it moved -0.97% at 1.62 V. Each comparator now takes its tail
from a small PTAT core (a beta multiplier with one res_high_po, a start-up
kick from PB and a flat current from PB subtracted at its output), so the tail
current rises about 1.6 times from -40 to 125 C. The sum then stays within
15.0 to 18.0 ns over temperature at every corner, and the trimmed bench reads
a drift of -0.79% at worst and a supply movement of -0.81% at worst (ss_cold).

At ss_cold the sum still rises 1.3 ns from 1.8 to 1.62 V, because the gate of
cmp_high's clamp collapses to VSS there and the clamp rests 0.25 V above the
trip. Tying the clamp wells to their sources cut that to 0.6 ns but moved
cmp_high's offset to -3.2 to -4.3 mV at ff, 125 C, so it was not kept.

21. Pairing runs on the schematic core
======================================

The first crossing run put slow code 63 at ff with passives low 2.5% above
4.000 MHz, where signoff's range at ff_hot read 5.6% below. pairing_run took
the core's schematic, which lacks the array's wiring and the grid's
capacitance (about 0.49 pF at code 0). Drawn cells now come from their
extraction in pairing_run, and ``make crossings`` extracts the core first.
The pairings then agree with signoff at the locked corners to 0.01 MHz.

22. Model too slow at ff_hot
============================

The first model took RAMP's load besides the core as one capacitance from an
AC run at 0.55 V, and the core from the bank's AC sweep. It agreed with the
transistors within 0.17% at tt and ss_cold, but read 0.44% to 1.12% slow at
ff_hot (model bench). Three causes were found and fixed in turn.

* The load is far from linear: the comparators' input pairs add 225 fF in
  mid swing and up to 330 fF near the thresholds. The load is now taken as
  charge from a ramp at the oscillator's slope in each direction, less the
  ramp cell's DC current. The error fell to 0.30% to 0.89%.
* An off bit's bottom plate floats 0.18 to 0.62 V above VSS in the running
  oscillator, where the AC sweep holds it at 0 V with more junction
  capacitance. The core is now taken from the charge of a ramp that starts at
  the benches' 0.2 V and swings between the thresholds. The error fell to
  0.30% to 0.67%.
* The tripping comparator keeps 3 to 7 fC of RAMP's charge over each
  excursion beyond a threshold, which shortens the return. The delay run now
  turns the ideal ramp back through each threshold and counts the charge
  that its source delivers between the two crossings.

The model then reads -0.04% to -0.35% at ff_hot, -0.07% to -0.17% at tt and
-0.06% to -0.11% at ss_cold (model bench, extracted core).

23. Noise analyses aborted
==========================

The first noise runs stopped with "Noise input source has no AC value", so no
spectrum was written. Every source that a noise command names as its input
now carries ac 1 (jitter).

24. Resistor check without a spectrum
=====================================

The resistor check first ran .noise at one frequency, which leaves no spectrum
vector, and read R after the plot had changed, so ngspice stopped with errors.
It now runs two frequency points and takes its own operating point just
before. Both resistor ratios read 1 at the three corners (jitter).

25. PB noise counted in every part
==================================

Summing the ramp, threshold and comparator parts as uncorrelated gave 400 ps at
tt, because PB noise from vtoi reaches VL, VH and both ramp currents and was
counted in each. The period is a ratio of copies of PB, so that noise largely
cancels. PB is now held by a noiseless 1 S conductance for the blocks' own
noise, and PB's own noise is carried once through its AC transfers to all four
paths. That gave 211 ps (jitter at tt), and the noise with PB free agrees with
own noise plus the transfer part to 0.1%.

26. Noise under KLU
===================

With option KLU, ngspice stops .noise with "Noise simulation is not (yet)
supported with 'option KLU'". The jitter deck sets .options sparse, and its
post script fails on any analysis that the log shows on another solver.

27. Period jitter over its stretch limit
========================================

The estimate reads 192 to 251 ps at slow code 63 against the stretch row's
100 ps. The comparators, the sink mirror, the VH leg and PB each give 70 to
160 ps, so each of the four parts would have to fall to about 50 ps, half or
less of its present figure. The comparators' part falls as the square root of
their input pairs' gm at a fixed bandwidth, so halving it needs about four
times their 10.5 uA each, which the 90 uA supply row (81.6 uA now) does not
allow. The ramp and threshold parts fall with more ramp current or more
swing, and either moves every bias and range row. No fix has been tried, and
the row is printed as missed.

28. Removal slack left thin by a repair without derates
=======================================================

The first flow run repaired hold with a 0.1 ns margin, but the flow timed
without derates, so its repair after the clock tree and after global routing
reported no hold violations. Timed afterwards at ss, -40 C, 1.60 V with 5%
derates, the removal check from the REF_CLK reset synchroniser to the phase
counter (one dfrtp_1 output driving ten reset pins) held only 0.041 ns. The
SDC now carries the same derates, so the flow repairs against the same
margins. Its repair after the clock tree then found 10 endpoints and inserted
one hold buffer, and the final timing reads 0.205 ns at the slow corner and
0.147 ns at the fast corner (flow).

29. Slow corner taken hot
=========================

The slow corner was first ss at 100 C, 1.60 V. On the same layout, ss at
-40 C, 1.60 V left 77.42 ns of setup slack against 77.78 ns, and 0.027 ns of
removal slack against 0.123 ns. At this supply the kit's views give these
cells longer delays cold than hot. The cold view is now the slow corner,
which is also the temperature of the ss_cold corner. For the fast corner, ff
at -40 C left less hold slack than ff at 100 C (0.090 against 0.105 ns), so
the cold view was kept there too.

30. Trim search bench misjudged a die on the target
===================================================

A die whose fast code 63 read exactly 2048 counts had no pair of codes
straddling the target in the bench's judging, so the bench compared the
chosen code with code 0. The case passed only because code 63 was the
answer. An end code that meets or passes the target is now taken as its own
pair (logic bench, probe +0.0 case).

31. Overlap deck ran one setting twice
======================================

The first three-range overlap deck chose between the probe code and the next
range's code 0 with ``if $setting eq probe``. ngspice's control language
compares numbers there, so both runs of each pair took the same branch and
both overlaps read exactly 0 (overlap through pairing_run at tt). The deck now
loops over the numbers 0 and 1 and computes the code and range from them.

32. Unit too small for six via3
===============================

The first drawing of the 2.40 um unit failed capm.4 (via3 enclosure
0.14 um) 7176 times and m4.2 27 times (``signoff run signoff/core.toml --only
drc,lvs,pex``). Six via3 at a 0.4 um pitch leave 0.22 um of capm around them
in a 2.64 um unit but only 0.10 um in a 2.40 um one, and the dummies' met4
moved to within 0.3 um of the RAMP spine. The unit now carries five via3
(0.30 um enclosure), and the RAMP strap is 0.24 um narrower than the unit, as
before. DRC in KLayout's and Magic's rules and LVS then passed.

33. Three ranges centred on the six pairings
============================================

The core was first cut for three ranges with a 2.40 um unit (13.0 fF at
typical), two coarse capacitors of 60 units and four 12.25 um plates, from
the period fitted at each pairing of the two-range core. range and overlap
at the six pairings (pairing_run, 27 C and 1.8 V, extracted core) put fastest
code 0 only 3.2% above 4.000 MHz at ff with passives high, against the 5.2%
that 2% and three sigmas of mismatch need, while slowest code 63 lay 8.6%
below at ss with passives low. Plates of 11.85 um moved the two ends to 7.1%
and 6.9%. The repair of note 34 slowed the loop by about 1 ns, which took the
first end back to 5.8%, and plates of 11.70 um restored 7.3% and 6.9%. The
overlaps between adjacent ranges read 0.97% to 1.28% at every pairing.

34. Supply movement at ss with passives low
===========================================

The trimmed die at ss with passives low moved -1.22% at 1.62 V against 1.8 V,
outside the specification's 1%, where the locked slow corner, with its high
passives, held. The headroom bench (benches/headroom.sp) prints the Vsd less
Vdsat of every frequency-setting copy at the ramp's ends and splits the
period into its charge, discharge and delay parts. At range 2, code 32, the
period grew 3.1 ns from 1.8 to 1.62 V: 2.35 ns in the loop delays, 0.48 ns
in the charge phase and 0.28 ns in the discharge phase (headroom through
pairing_run). cmp_delay at the same pairing showed the delay in cmp_high,
which slowed by 0.94 ns, against 0.28 ns for cmp_low.

Two causes were found. cmp_high's clamp pair had its wells on VDD, so at
1.62 V the body effect raised xcl1's threshold above D1, CG fell to VSS and
the clamp held D2 far above the trip level. The charge steering switch was a
regular-threshold pfet, which needs about 1.15 V of Vsg at ss, so SRC sat
near 1.15 V and left the charge source 0.09 V of headroom at the top of the
ramp. The clamps were moved to wells on D1, which equals D2 at the trip, and
sized over six tries (cmp_delay at seven to eight conditions each):

1. 4/0.5: supply movement of the delay 0.24 ns, but cmp_high's offset read
   -3.45 mV at ff and 125 C, because DIBL let xcl2, with about 1 V across it,
   carry several times the current of the diode xcl1.
2. 4/2 and 8/4: offsets within 0.2 mV, but cmp_high slowed by 1.6 and 6.8 ns
   at tt and its supply movement came back (0.53 ns).
3. 8/1: offsets within -0.89 mV, delay 1.5 ns longer at tt.
4. 16/1 with the trip current of 50 nA: offsets within -0.39 mV, supply
   movement of the delay 0.26 ns at ss with passives low. The trimmed drift
   at 125 C then read -1.36% at ss_cold, against -0.79% before. In weak
   inversion D2 rests n*kT/q*ln(I_excess/I_trip) above the trip, which grows
   hot, and the delay sum at the 3.9 pF slope rose 2.8 ns from -40 to 125 C
   at ss against 1.6 ns before.
5. 16/1 with xcg at 0.42/4 and 0.42/2 (four and eight times the trip
   current): the hot rise came back near the old one, but the offset reached
   -0.83 and -0.95 mV at ff_hot.
6. 20/1.25 with xcg at 0.42/2 (0.4 uA): offset -0.42 mV at ff_hot and at
   most -0.67 mV at the crossings, rise of the delay sum 2.3 ns from -40 to
   125 C. Kept.

The steering pair became pfet_01v8_lvt 2/0.35, which raised the charge
source's headroom at 1.62 V from 0.09 to 0.28 V. The trimmed bench at the six
pairings (make crossings) then reads -0.80% to +0.42% over the supply, the
worst at ss with passives low. The drift holds within -1.20%, so the 3% row
is met, but the 1% stretch row, met before at -0.79%, is now missed at 125 C
at tt (-1.20%) and at four of the six pairings. A tilt of the legs' balance
towards more head resistance would recover it, and was not made, because the
drift already leans on the kit's head model (design review, L3).

35. Delay run missed the turn of the ramp at ff_hot
===================================================

The first model run of the three-range core at ff_hot stopped with "the
current does not turn between 75.31 ns and 85.05 ns" (model bench). The delay
run timed its ideal excursion beyond each threshold on the core alone and left
out RAMP's own load of about 0.3 pF. With the smaller core (1.57 pF at range 0
code 0 at ff_hot) the ramp went only 39 mV past VH, about 6 ns after the
crossing, and turned back before the loop delay had run out. The excursion is
now timed on the core plus the load that the load runs measure, so the planned
0.15 V overshoot is reached. tdH at range 0 code 0 at tt then reads 9.13 ns,
and the model agrees with the transistors within -0.17% to -0.06% at every
corner, code and range.

36. DC sweep of the model in gmin stepping
==========================================

The model's DC deck held the comparators and the latch beside the bias and
thresholds, and 290 of its 322 sweep points fell back to gmin stepping, 27 s
for a sweep that needs less than 1 s. The deck now carries the bias and
thresholds alone, and its figures agree with the earlier deck within 3 ppm
(model bench at tt).

37. Co-simulation stop time for the third range
===============================================

A die that leaves range 0 takes one more range window, and the slowest range's
code 63 now runs near 2.5 MHz rather than 2.9 MHz, so the co-simulation's
stop time from the RTL's cycle count grew from t_start + 42.5 us to t_start +
47 us. At ff_hot the co-simulated die moved to range 2 and raised DONE at
47.44 us, 3.56 us before the deck's limit (cosim at ff_hot).

38. Loop delay at fs and 125 C
==============================

The new delay bench (tools/delay.py, whole circuit with the extracted core)
measures the time that the ramp spends above VH and below VL each period,
which is the loop-delay term 2·(tdL + tdH) of the period. On the three-range
design it read 26.5 to 52.5 ns, and at fs with passives low it grew by
11.3 ns from 27 to 125 C (code 0 of the fastest range), against the 1 ns of
its own row. Stage delays on a driven ramp put most of it in cmp_low's gain
stage, 4.1 ns at 27 C and 7.5 ns at 125 C. cmp_low's D2 can rise only to TAIL
less a Vdsat, TAIL follows VL plus the input pair's Vsg, which falls when
hot, and the regular nfet mirror load held D1 near 0.72 V. At fs and 125 C
D2 then rose only 80 mV past D1, where the gain units carried about five
times their balance current instead of fifty. The load, replica and gain
units are now nfet_01v8_lvt, the load 12/4, and D1 sits about 0.2 V lower.
The excursion at fs with passives low and 125 C fell to +1.7 ns (delay
bench). The attempt is recorded as loop delay, attempt 1.

39. Short gain stages and cmp_high's offset
===========================================

With the gain units of both comparators at 0.42/0.5 and wider first-stage
loads to keep the replica current, the delay sum at tt fell by 18% and its
excursions over temperature by about a third (driven ramp). cmp_high's
offset then read -1.0 mV at tt and -2.1 mV at ff_hot and 125 C (cmp_delay),
outside its own row of 1 mV. The replica sits at a larger Vsd than the units
at the trip, and a short unit's DIBL moves its current by enough that the
gain stage, whose gain is low at that length, trips before D2 reaches D1. A
skewed output inverter, which would have cut OUT1's swing, made it worse
(-8 mV at ff_hot). cmp_high's units and replica are now 0.42/1.25 (-0.71 mV
at ff_hot), and cmp_low keeps its short units (offset within -0.51 mV).
Recorded as loop delay, attempt 2.

40. Loop delay still rising when hot
====================================

After notes 38 and 39 the loop delay still rose by about 7% from 27 to 125 C
at tt. Each comparator's first stage rests on a clamp level that lies
n·kT/q·ln(I_excess/I_trip) from the trip, and each gain stage waits for D2
to pass D1 by a few n·kT/q, so both grow with temperature at a flat gm.
cmp_low's clamp trip current was raised fourfold, which took 1.2 ns off its
first stage but gave most of it back in the gain stage, whose input the
clamp then loads. cmp_high's tail, which rose only 1.4 times from -40 to
125 C because the flat kick rides on xm1, was steepened with 1.8 times the
flat offset current and a doubled kick. Four settings of that current showed
that a steeper tail lifts the cold end of the delay about as much as it
lowers the hot end, and that the hot end moves the other way at fs with
passives high, where cmp_high's first stage speeds up when hot. The delay
bench reads -1.24 to +2.70 ns over temperature and up to +1.14 ns at 1.62 V
(sf with passives high and low). The rows stay missed after three recorded
attempts (loop delay, attempts 1 to 3). At 1.62 V the whole circuit reads
about 0.7 ns more than the driven ramp, because the raised VH of note 41
leaves the charge source less headroom at the top of the ramp.

41. Head share and threshold ratio
==================================

The legs took their tilt from 31% of RH in heads, which the kit models with
no coefficient. With the comparators of notes 38 to 40, the whole circuit at
tt and range 0 code 60 (the trimmed code, at -40, 27 and 125 C, with the
three head models of tools/heads.py) read -0.53% and -0.93% at -40 and
125 C with the kit's heads, +0.90% and -3.87% with heads at the body's coefficient, and -4.70% and
-4.09% with the kit's commented coefficient. Heads at the body's coefficient
are the legs' bodies alone, so the estimate that bodies alone hold about
-1.6% at 125 C did not hold: the bodies' curvature, (VH·bH - VL·bL)/dV, takes
about 1.5% at 125 C by itself, and the loop delay still rises there.

The frequency's coefficient is -(VH·aH - VL·aL)/dV. With fewer heads, aH
rises towards the body's 0.514e-3/K, and the only other lever is the ratio
VL/VH at a fixed dV, since RL is already 96% generic. Four legs were tried
at tt range 0 code 60 (whole circuit, three temperatures, the three head
models):

1. 16% heads, VL 0.50 V, dV 0.37 V: kit -0.92% and -0.90%, commented -3.54%
   at -40 C.
2. 11% heads, VL 0.55 V, dV 0.42 V: commented -3.05% at 125 C.
3. 11% heads, VL 0.58 V: every model within 2.91%.
4. 11% heads, VL 0.60 V, VH 1.04 V, dV 0.43 V (96 segments of 7.43 um):
   kit -0.67% and -1.39%, body -0.06% and -2.67%, commented -2.53% and
   -2.77%. Kept.

The head bench in the sign-off run reads -1.39%, -2.68% and -2.77% for the
kit's, the body's and the commented heads (trimmed at range 0 code 59). The
higher thresholds give cmp_low's first stage more room above D1, and cost
the charge source headroom at 1.62 V (note 40).

42. cmp_high's offset at fs and 125 C
=====================================

The first crossing run at the ten pairings (cmp_delay at -40, 27 and 125 C)
read cmp_high's static offset at -1.98 mV at fs with passives high and 125 C
and -1.30 mV with passives low, against -0.06 mV at 27 C, while its own row
of 1 mV, judged at the three locked corners, read at most -0.67 mV. A probe
of the slow-ramp deck at the trip showed D2 8 to 11 mV below D1 at both
temperatures, so the gain stage was not the cause, and the clamp's diode
xcl1 at only 57 mV from D1 to CG at 125 C. The lvt clamp pair, 20/1.25,
leaks when hot: xcl1 then sits at the triode edge of a diode while xcl2 has
about 0.9 V across it, so xcl2 takes more than xcl1's current from D2 at
the trip. With xcg's gate on VSS, so that the pair only leaks, the offset
read -2.81 mV; at a length of 2.5 um it read +0.18 mV, but cmp_high's delay
grew by 2.8 ns and rose 2.9 ns from -40 to 125 C. At 5/1.25 and 8/1.25 the
offset read -0.44 to +0.81 mV at fs and sf with passives high (three
temperatures), fs with passives low, ff with passives low at 125 C, tt and
ss with passives high at -40 C, and the delay sum fell by about 1.4 ns,
because the narrow pair puts less charge on D2 (cmp_delay, schematic cells,
tools/pairing_run.py). The pair is now 5/1.25. The delay bench then read
+2.17 ns over temperature and +1.07 ns at 1.62 V (``signoff sim`` of the
delay bench, every cell from its schematic), from +2.70 and +1.14 ns, and
the delay rows stay missed.

43. Range margin at the pairings after the new legs
===================================================

The first crossing run after notes 41 and 42 read range 2 code 63 at ss
with passives low only 4.20% below 4.000 MHz, against 6.80% before note 41,
with range 0 code 0 at ff with passives high 6.52% above. The 30-sample
spread at tt (range bench with the extracted core, seeds 1 to 30 through
tools/pairing_run.py) read 1.22% at code 0 and 1.30% at code 63, so three
sigmas left 0.29% at code 63 against the pairing goal's 2%, and the sum of
the two worst margins, 10.7%, fell short of the 11.6% that both goals need.
The kit's resistor corners move res_high_po by -14.8% and +13.8%, its heads
by 12.5% and res_generic_po by -12.7% and +15.4%. RH - RL, mostly high_po
less mostly generic, then spreads wider than either material. From the
corner parameters it moves by -16.8% and +11.5% with the new legs, against
-15.5% and +11.5% with the old, which accounts for about 1.5% of the 3.0%
lost. The rest was not broken down. Lowering VL/VH again would cost the
head-variant drift rows (note 41, leg 2), so the span was widened instead.
The four timing plates went from 11.80 to 11.40 um, about 75 fF less fixed
capacitance, which raised the sum of the worst margins to 13.0%. The ramp's
charge and sink units went from 10/10 to 9.55/10, which moves every code
down by about 4.5% and centres the two margins, 6.18% at ff with passives
high and 6.50% at ss with passives low (range bench at the ten pairings,
extracted core, tools/pairing_run.py). The core's sign-off passes with the
smaller plates.

44. Jitter estimate after the flat delay
========================================

The jitter bench of the sign-off run read 304 ps at tt, 334 ps at ss_cold
and 298 ps at ff_hot (range 2 code 63), against 257 to 280 ps before the
work of notes 38 to 43. The comparators' part rose from 188 to 237 ps at
tt, because the short gain units of cmp_low and cmp_high (note 39) have less
gain and more noise at the trip, and the thresholds' part from 97 to 108 ps
with the higher leg resistance of note 41. The stretch row of 100 ps stays
missed. Its halving still needs about four times the comparators' current
(note 27), which the supply row does not allow.

45. Model bench after the higher thresholds
===========================================

The first clean-clone CI run after note 43 stopped the model bench at tt and
ff_hot with "the ramp current sweep must rise and span VL to VH". The DC
sweep of the ramp cell's current ended at 1.0 V, below VH, which note 41
raised to about 1.04 V (1.09 V at fs and 125 C). The sweep now runs to 1.3 V,
and the model bench reads 0.54% and 0.62% as the largest step and -0.10% and
-0.11% as the worst agreement at tt and ss_cold (``signoff sim`` of the model
bench). The same run found that the planted ramp fault no longer applied,
because note 43 changed the lines around it, and the patch was rebuilt on the
new ramp cell with the same slip.

46. Range margin after the spread bank
======================================

The spread bank puts 16 of its 31 units on RAMP at the centre code, so the
four timing plates gave them up, first at 10.00 um and then at 9.75 um. With
the spread units, their bottom-plate routes and 15.6 fF more of RAMP's own
wiring in the redrawn core, the pairing bench read 5.96% at ff with passives
high (range 0 code 0) and 5.98% at ss with passives low (range 2 code 63),
against 6.18% and 6.50% before (``signoff sim`` of the pairing bench,
extracted core). Their sum fell by 0.74%, and with the last measured
mismatch spread both three-sigma goals would have read 1.8% and 1.6%. Three
things took reach. The units that replaced plate area move more at the
capacitor corners than the plates, because of their edge term. The refitted
route pads of the core script (BUS_WEIGHT 0.9) made every bank unit's
off-state residual larger, and the mean unit step fell from 11.63 to 11.57 fF
at tt (core's bank bench). The spread bank's off units and routes add to the
fixed capacitance at every code. Both coarse capacitors went from 60 to 62
units and the plates to 9.64 um, which gives 6.49% and 6.75% at the same
pairings. The overlap of adjacent ranges fell from about 1.0% to 0.37% at its
worst pairing (ss with passives low, ranges 0 and 1), which still holds the
own row at 0 or more.

47. First co-simulated sweep after power-up
===========================================

The first spread co-simulation at tt read a sweep mean of -0.151% at range 0
code 0 against the own row's 0.1%. The periods of that first sweep showed
0.5 to 3.4 ns extra at the first level where each spread bit turned on for
the first time since power-up (levels 18, 20 and 24 going up, 15 going
down), and about 0.2 ns less at every later level than a straight line
through the others. A floating bottom plate takes its charge from the
operating point, and the first time its switch closes that charge is dumped
onto RAMP at the bottom of the ramp. Once every bit has switched, the plate
sits near ground at each turn-on, as a plate held by its own junction does on
silicon. The bench now runs the triangle from reset and turns the mode off
during the second sweep, and measures that second whole sweep against the
mode-off periods that follow it. It reads +0.005% at range 0 code 0 and
+0.001% at range 2 code 63 at tt, with the ends at +3.35% and -3.13% (spread
bench, ``signoff sim``, extracted core).

48. Model depth at the fast end of range 0
==========================================

The model read the depth at range 0 code 0 as +3.14% and -3.14% at tt, where
the co-simulation read +3.35% and -3.13%. A period that is linear in the
capacitance should give a larger fast end than slow end, as the transistors
do. The loop delays and kicks of the model are interpolated over the
capacitances of its delay runs, whose smallest is range 0 code 0 at the
centre, and the interpolation held the end value for a core below it, so
the fast end kept the longer delay of a slower ramp. The same held at the
slow end of range 2 code 63. The equation now carries the end segments of
the delay and kick tables on beyond the runs, and the model reads +3.34% and
-3.14% there (model bench, ``signoff sim``, tt).

49. Peak reduction of the pseudo-random profile
===============================================

The model bench reads 6.9 to 11.5 dB of peak reduction at the fundamental
for the pseudo-random profile over the check codes of the three corners,
against 10.4 to 11.6 dB for the triangle (model bench, ``signoff run``,
extracted core). Its sweep of 31 levels at D = 105 // A cycles repeats at 7.6
to 16 kHz at 4 MHz, so the analyser resolves most of its lines, and the odd map spaces the
levels unevenly (several states share a level at small A), so some lines
keep more power than the triangle's. Other dwells were tried on the model's
equation with a period linear in the level (tools/spectrum.py): at A = 12
and 0.238% a level, D = 8, 10, 12, 13, 14 and 16 give 6.6, 8.4, 7.1, 7.9,
9.8 and 9.9 dB, and at A = 6 and 0.449% a level 5.8 to 10.4 dB, with no dwell
above 10 dB at both. The triangle meets its own row, and the pseudo-random
figure stays printed as a missed stretch figure. A longer sequence would
spread it further, at the cost of a wider state register and map.

50. Double clock edges in the co-simulation
===========================================

The spread bench failed at ff_hot: range 0 code 0 read the levels 17, 18,
20, 21, 21 at the start of its first sweep, and range 2 code 63 turned back
at level 11 near the end of its second, although CLK's edges were clean and
the modulator's RTL steps one level an edge in Icarus alone. ngspice's
adc_bridge gives an unknown while its input lies between its two
thresholds, 2 mV apart, and whether a time point falls there depends on the
step. A rise that passes through the unknown reaches the Verilog as 0 to X
and X to 1, two rising edges, so the modulator stepped twice on some edges.
A first fix held each input of the co-simulation wrapper at its last known
level, which left the modulator unclocked in two of six runs of the next
clean-clone CI run (range 2 code 63 at tt and ss_cold read no level change
at all) and was dropped. The spread bench's bridge now has equal
thresholds at half the supply, so an input is never unknown, and the bench
reads clean triangles at every corner (spread bench, ``signoff sim``,
extracted core). The trim search's co-simulation keeps its bridge, because
a double count there moves a window's count by one, inside its row.

51. Floating plates of the off units
====================================

The bottom plate of every switched-off bank, coarse and spread unit floated
on its switch, whose gate sat at VSS. Only junction and subthreshold leakage
set the plate's DC level, and the switch's drain junction follows that
level, so the clock at a fixed code rested on the charge that the off plates
held: near +0.5 V at the bottom of the ramp after a power-up, near VSS for a
unit switched off at the bottom of the ramp, and about 0.23 V below VSS once
leakage had settled them over 3 to 4 ms at 27 C. The own row
trim_plate_charge adds half the bracketing gap at the kept code to the
largest move of the clock there between these three charges, each read 20
to 26 us after its start, with the settled level from runs of the core and
switches alone until no plate moves by 0.2 mV in 40 us. On the circuit
before the repair it read 0.51% at tt (range 0 code 58: +0.058%, -0.112% and
-0.251% against 4.000 MHz, half gap 0.201%), 0.80% at ss_cold (range 0 code
22: -0.097%, -0.391%, -0.625%, half gap 0.271%) and 0.235% at ff_hot
(-0.182%, -0.235%, -0.274%, half gap 0.143%) (trimmed bench, ``signoff
sim``, extracted core). The trimmed bench had passed because every
run started from RAMP held at 0.2 V and lasted 10 us, so the code was chosen
and judged with the plates in that one charge.

The cause was repaired at the plate. Each off switch's gate now sits at
VGK instead of at VSS, through a second inverter per bit whose low rail is
VGK, ahead of the gate resistor. VGK is the gate level of a diode-connected
replica of the wide switches fed from PB, so the switch's channel carries a
set current a unit of width: it pulls the plate down over the top of the
swing and conducts back at the bottom once the plate drops below VSS, and
the plate settles where the two balance, about 80 mV below VSS at the
bottom of the ramp, whatever the current. A 1 pF capacitor holds VGK when a
switch turns off. A separate keeper transistor at each plate, tried first
on the core and switches alone with RAMP driven over its span, did the same,
but its drain junction added about 1.5% to the ramp's charge at range 0
code 58, which the range margins of the worst pairings could not afford.
The replica was then set three times over:

* 0.5 uA into 120 um, about 1.5 nA a unit: a power-up settled within 5 us,
  but the channels' exchange in the turns of the ramp raised the clock by
  about 0.4% (osc deck at tt, range 0 code 32, against the gate held at
  VSS), which the model did not carry, and the model bench read -0.60% at
  range 0 code 0 against the 0.5% row.
* 0.17 uA into 120 um, about 0.5 nA a unit: the clock settles within 15 us
  of a power-up at tt (osc deck) and the turns raise it by about 0.2%. The
  model now counts the charge that the driven core returns in each turn
  beyond a threshold, and its swept runs start from the plates' settled
  level, which a run of the core and switches alone finds first: the model
  bench read -0.10% to -0.03% at tt. The spread bench's sweep mean rose from
  at most +0.008% to +0.068%, +0.046% and +0.072% at tt, ss_cold and ff_hot
  (range 0 code 0), within the own row's 0.1%. Reading the mode-off clock
  5 us after the sweep, once the plates of the bits that its last step turns
  off have settled, moved it by less than 0.01%.
* 0.5 uA into 360 um, the same current a unit with a third of VGK's
  impedance against the gate charge that each step returns: the sweep mean
  at tt range 0 code 0 fell to +0.049% (spread bench, ``signoff sim``).
  The rest of the mean's rise was not broken down. The co-simulation steps
  one level a period, 8 to 17 times as often as the production dwell.

Every bench of the whole circuit starts with RAMP at 0.45 V and the plates
0.25 V below VSS (benches/plates.inc), from where they settle within 3 us.
With the second replica trim_plate_charge read 0.197% at tt (+0.071%,
+0.069%, +0.070%, half gap 0.195%), 0.280% at ss_cold (-0.196%, -0.192%,
-0.192%, half gap 0.277%) and 0.147% at ff_hot (-0.148%, -0.148%, -0.147%,
half gap 0.146%) (trimmed bench, ``signoff sim``, extracted core). The three
charges are trap-integrated at a 0.5 ns step; at 0.25 ns the clock moved by
-0.008% (tt, range 0 code 58, settled).

The core's bank bench then read bank_monotonic 0 at ff_hot: its AC run at
4 MHz held RAMP and so every off plate at VSS, where the off channel, with
no drain-source voltage, conducts most, and read one step of range 0 as
-0.048% (core bank bench, ``signoff run`` of the clean clone). At 40 MHz it
still read bit 0's step at range 0 as -0.9 fF, where an ideal source in
place of the replica's VGK gave +9 fF; that part was not broken down. The model's
runs on a driven ramp, where the plates swing, stayed monotonic at every
corner. The bank bench now takes the capacitance from the charge of a
driven ramp between 0.60 and 1.05 V on the oscillator's swing, the plates
started at their settled level, as the model does, and reads monotonic at
tt, ss_cold and ff_hot (core bank bench, ``signoff sim``). At tt its steps
range from 0.98 to 1.04 times their mean and at ff_hot from 0.92 to 1.47,
against 0.98 to 1.05 at tt before. The narrow switches of bits 0 to 2
carry more current a unit than the wide ones when fast and hot (2.8 against
1.8 nA a unit at ff and 125 C for the first replica), the likely cause,
which was not isolated. The largest step stays at 0.48% there (model).

With the replica of 0.5 uA into 360 um, the clean-clone CI run read
trim_plate_charge 0.197% at tt (+0.066%, +0.067%, +0.067%, half gap 0.196%),
0.274% at ss_cold (-0.177%, -0.176%, -0.177%, half gap 0.274%) and 0.147% at
ff_hot (-0.152%, -0.153%, -0.152%, half gap 0.147%), the spread sweep means
+0.024% to +0.056%, and model agreement -0.19% to +0.10% (trimmed, spread
and model benches of ``signoff run``, extracted core). That run took 52
minutes, up from 27, against CI's aim of 30.
