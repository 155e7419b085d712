.. ---------------------------------------------------------------------------
.. design_review.rst        review findings, fixes and covering runs
.. ---------------------------------------------------------------------------

===================
weyro design review
===================

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits, and who reported only faults
they could show with a failing case. A second reading of the plan, against the
specification alone, added cases S1 and S2. The first circuit was then
reviewed by reading its netlists and waveforms and running its blocks at the
corner crossings (C1 to C7), and the plan's revision was checked once more
(P1 to P4). The second landing was reviewed by reading its cells, benches and
records and by running its range, overlap and trimmed benches at the pairings
of process and passives (L1 to L6), and the plan's change to three trim ranges
and a spread-spectrum mode was checked by reading and hand calculation (Q1 to
Q4, the spread rows Q2 and Q3 covered by the spread-spectrum landing). The third landing was reviewed by running its benches at the ten
pairings of tt, ss, ff, sf and fs and with mismatch samples (M1 to M8), and
the plan's change for a flat loop delay and drawn blocks was checked by
reading and hand calculation (N1 to N5). M1, M2, M4, M8, N2 and N5 are
covered here; the others belong to the drawing work and a later change. The
tables below keep each finding with its fix and the run that covers it. Each result names its bench and corner, and is a schematic
simulation unless it says that the core was extracted.

1. Findings
===========

The findings and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and result
   * - R1
     - Loop delays left out of the sizing and counted once per half period, so no code reaches 4 MHz at ss.
     - blocks range, trimmed
     - The core is sized from the full period equation with the measured delays at every corner.
     - cmp_delay at tt: tdH + tdL = 11.4 ns at the code-0 slope, over the 10 ns share. range at ss_cold: code 0 lies 5.0% above 4 MHz. Met.
   * - R2
     - Narrow legs make the poly-width corner term move dV in opposite directions at the locked corners and at the crossings.
     - blocks range at crossings
     - Wide legs (res_high_po 1.41 um, res_generic_po 2 um), bank sized against the pairings.
     - pairing_run of bias_op, before the mirror change: dV/IC from 30.4 kOhm (ss, passives low) to 41.8 kOhm (ff, passives high), so the process term moves dV by about 3%. The range bench at the crossings has not run yet (pending as crossings).
   * - R3
     - Long-channel pfet_01v8 leaves no headroom over a 0.6 V input at 1.62 V and -40 C.
     - blocks supply, phase margin
     - pfet_01v8_lvt for the OTA pair, the heads and cmp_low's pair.
     - bias_op at ss_cold: OTA tail Vsd 0.235 V, IB 9.0 uA. At tt and 1.62 V: tail Vsd 0.390 V. Met.
   * - R4
     - Follower with its body at ground pushes its gate into the OTA's ceiling.
     - risks phase margin
     - Isolated p-well with the body at the source.
     - bias_op: OTA output margin 0.243 V at ss_cold, 0.097 V at ff_hot; with the body at ground it went negative at ff, 125 C. loop: 86.6 degrees at ss_cold. Met.
   * - R5
     - Model misses slope-dependent delays, the on-switch step, ID against IC and the trip points.
     - risks model agreement
     - The model's period equation carries all four; Ron*Cu is held near 30 ps.
     - cmp_delay at tt: the sum grows from 11.4 ns at the code-0 slope to 13.2 ns at the code-63 slope. model: loop delays, kicks, load charge and Ron from block runs; against the transistors within -0.04% and -0.35% at the three corners (design note 22). Met.
   * - R6
     - A search deciding in the reference domain takes 48 to 64 us and misses its stop time.
     - risks trim_search rows
     - Counting and decisions in the oscillator domain, only the window gate crosses.
     - make trim-rate: 34 reference cycles from START to DONE at 2.9, 4.0 and 7.0 MHz. cosim: DONE rises at 39.3 to 39.5 us, 35.3 to 35.5 us after START, at the three corners, with code errors of +2.7% to +3.8%. Met.
   * - R7
     - Drift budget adds to about 3.6% against 3% at ss_cold.
     - risks drift
     - Wide legs, coefficient balanced on the legs and mirrors, delays held short.
     - trimmed: drift within -1.43% and +1.82% at the three corners. Met; the stretch row (1%) is not.
   * - R8
     - Half the local step at ss is about 0.63% against 0.5%.
     - risks trimmed at ss
     - None within a linear 6-bit bank that keeps the range. Tracked by the own row trim_half_step.
     - trimmed at ss_cold: code 4, error -0.21%, but half the bracketing gap is 0.63%. Closed by the split range (C1): half the gap at most 0.32%. Met.
   * - R9
     - dV did not match the resistors, and balancing the coefficient needs head resistance in RH.
     - minor
     - dV derived from the drawn legs, RH in 220 short segments.
     - bias_op at tt: VL 0.420 V, VH 0.845 V, dV 0.426 V; dV/IC drift -1.30% at -40 C and +0.71% at 125 C. Met.
   * - R10
     - settle_us goes negative on a slow ramp.
     - minor
     - Counted from the later of the supply settling and the clock settling, never negative.
     - startup with 10 ns and 100 us ramps; pytest cases settled before the supply (0) and 5 us after (5). Met.
   * - R11
     - The MIM edge term shrinks the bank's share of C at ff.
     - risks range_code63 at ff
     - Bank built of repeated 3.7 um units, so the simulated bank carries the unit's own edge term.
     - range at ff_hot: code 63 lies 4.7% below 4 MHz. Met.
   * - S1
     - The trimmed row can pass at ss for the simulated die while a die whose target lies midway between codes misses 0.5%.
     - risks trimmed
     - Own row trim_half_step holds half the bracketing gap to 0.5%. The coarse select and a unit of 2.64 um (C1) bring it within the limit.
     - trimmed on the extracted core: half the bracketing gap 0.18 to 0.32%, the worst at ss_cold. Met.
   * - S2
     - The bank range has no allowance for mismatch, and the mismatch rows run only at tt.
     - risks range
     - Mirror units moved to strong inversion (copy sigma from 6.4% to 1.5%), comparators enlarged (offset sigma from about 11 mV to 2 to 3 mV). Own goals charge three tt sigmas against the worst corner's margin.
     - range with 30 samples at tt: sigma over mean 1.07% at both end codes (C3). Goals range_code0_3sigma_pct 3.0% and range_code63_3sigma_pct 2.3%. Met.

2. Findings on the first circuit and the revised plan
====================================================

The findings of the first circuit's review and of the revised plan's check
are listed in the following table. Unless a result says otherwise, it comes
from one run of ``signoff run signoff/weyro.toml`` with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and result
   * - C1
     - One 64-code bank cannot cover the spread and keep its steps (half the gap 0.63% at ss_cold, largest step near 1.5%).
     - blocks trimmed, largest step
     - Coarse capacitor of 59 bank units selects one of two overlapping ranges; unit 2.64 um; timing capacitor of four plates (design notes 16 and 18).
     - range: fast code 0 6.2% above 4 MHz (ss_cold), slow code 63 5.6% below (ff_hot). trimmed: error within -0.18 and +0.21%, half the gap at most 0.32%. bank (core configuration): largest capacitance step 0.83% of C at ss_cold. model: largest frequency step 0.67% (ss_cold), monotonic at every corner. Met.
   * - C2
     - Thresholds kicked every period by 40 to 80 mV, PB moving 18 to 31 mV, through cmp_low's PB-gated load in triode.
     - risks supply, model, jitter
     - Comparators rebuilt with a clamp pair, a tail capacitor and a replica-biased gain stage, so PB drives only drains in saturation; hold capacitors of 2.5 pF on VL and 1.3 pF on VH (design note 15).
     - trip at codes 0 and 63 at every corner: VL within -0.40 mV and VH within +0.30 mV of their static values, PB ripple 47 to 107 uV. Met.
   * - C3
     - Eight samples gave sigma(f) 3.5%, so three sigmas exceeded the corner margins.
     - blocks range with mismatch
     - 10/10 copies for every frequency-setting mirror and the sink (design note 12); comparator offsets 1.41 and 1.91 mV sigma; spread rows on 30 samples.
     - bias_op with 30 samples: dV/IC sigma 0.80%. range with 30 samples: sigma over mean 1.07%; goals 3.0% and 2.3% against 2%. Met.
   * - C4
     - V-to-I barely regulates at the low-supply crossings (36 mV of margin, 17 dB of gain).
     - risks phase margin, drift
     - Pair 16/8, loads 4/8, follower 2400/0.5, compensation 1.3 pF (design note 13). Own rows at 1.62 and 1.98 V.
     - bias_op: OTA output margin at least 0.16 V. loop: 43.1 to 45.9 dB, but 37.6 dB at ff_hot and 1.62 V, missed after three attempts and pending. Phase margin 65.7 to 72.5 degrees.
   * - C5
     - cmp_high trips 6 mV early when hot.
     - risks drift, model
     - Replica-biased gain stage, so the trip sits where D2 equals D1 at every corner and temperature.
     - cmp_delay at -40, 27 and 125 C at every corner: cmp_high offset within -0.67 and +0.07 mV. Met.
   * - C6
     - The core mixed MIM plates with switches and resistors.
     - risks layout
     - core holds the MIM array alone; switches and gate resistors are the schematic cell switches.
     - signoff run signoff/core.toml: DRC clean in KLayout and Magic, LVS match, bank monotonic at every corner, layout fault caught. SIGNOFF PASS.
   * - C7
     - The README's test command failed on a fresh machine.
     - minor
     - make check installs the Python packages it imports.
     - .ci/run on a clean clone with an empty HOME.
   * - P1
     - A 15 fF unit falls short of the spread at ff_hot.
     - risks range with mismatch
     - Sized on the extracted core at the six pairings: unit 2.64 um (15.6 fF drawn, 14.1 fF a step with its residue), plates 13.1 um.
     - range at the six pairings (doc/crossings.rst) and the goals above.
   * - P2
     - Nothing exercised the coarse decision, and a single coarse plate would not track the units.
     - risks trimmed on real dies
     - Coarse capacitor of bank units; probe code 63; f(slow, 0) at least f(fast, 63).
     - overlap: 1.5 to 1.8% at the three corners and at the six pairings. tb_trim_rate: dies one count above, at and below the decision boundary end within 0.05% (production sizes). cosim: done at every corner (DONE at 43.3 to 43.5 us), errors -2.3 to +3.3%, the slow range chosen at ff_hot.
   * - P3
     - A 1.2 mV offset budget needs too much pair area for the kick budget.
     - risks threshold row, delays
     - Offsets held near 2 mV with the clamp keeping the threshold-side device at constant current; hold capacitors.
     - cmp_delay with 30 samples: 1.41 and 1.91 mV sigma. trip: within 0.4 mV. Met.
   * - P4
     - An asynchronous reset releases a plate near the top of the ramp.
     - minor, test mode
     - TRIM and COARSE change only on OSC_CLK rises, also when reset clears them.
     - tb_trim_rate: reset during a slow-range search, and a check that TRIM and COARSE move only at OSC_CLK rises, no failures. A scratch co-simulation at ff_hot put the released coarse plate at -29 mV, against -231 mV with an asynchronous clear.
   * - L1
     - The range covered the locked corners but not every pairing of process and passives: fastest code 0 lay 1.4% above 4 MHz at ff with passives high, slowest code 63 1.0% below at ss with passives low.
     - blocks range on real dies
     - Three ranges: COARSE[1:0] thermometer, two coarse capacitors of 60 bank units, a 2.40 um unit and 11.80 um plates, sized on the extracted core at the six pairings (design note 33).
     - pairing (signoff run, extracted core): worst margins 6.96% (range 0 code 0, ff with passives high) and 6.80% (range 2 code 63, ss with passives low), worst overlap 0.96%. Goals with three sigmas of the 30-sample spread: 3.25% and 3.19%. Met.
   * - L2
     - The V-to-I loop gain read 37.6 dB at ff_hot and 1.62 V against the own 40 dB row after three attempts.
     - minor
     - None inside the five-transistor OTA. The row keeps 40 dB and is marked out of reach with the records of its three attempts (design note 13).
     - loop at every corner, 1.62 and 1.98 V: 37.61 dB at ff_hot and 1.62 V, 43.1 to 45.9 dB elsewhere, phase margin at least 65.7 degrees. Listed as pending.
   * - L3
     - The drift rests on RH's head resistance, which the kit's models give no temperature coefficient, and the datasheet did not say so.
     - risks drift on silicon
     - The datasheet states the head shares (RH 30.7%, RL 0.3%), the models' missing head coefficient and a what-if run. The product netlist is unchanged.
     - whatif_heads at tt (bench copy with every res_high_po head carrying the body's coefficient): drift at 125 C -1.21% with the kit's models, -4.16% with such heads, which would miss the 3% row.
   * - L4
     - The trimmed die at ss with passives low moved -1.22% at 1.62 V.
     - blocks supply on real dies
     - Two causes, from the headroom bench: cmp_high's clamp had its wells on VDD, so its bias collapsed at 1.62 V and its delay grew 0.94 ns, and the regular-threshold charge steering switch held the charge source at 0.09 V of headroom. Clamps 20/1.25 with wells on D1 and a 0.4 uA trip current, lvt steering switches (design note 34).
     - trimmed at the six pairings (make crossings): supply within -0.80% and +0.42%, worst at ss with passives low and 1.62 V. Met. The hotter delay leaves the drift stretch row at -1.20% (tt, 125 C), listed as pending.
   * - L5
     - CI took 21 of its 30 minutes, 7 of them in the planted faults, leaving little room for the pairing bench.
     - risks CI time
     - The model bench runs its whole-circuit checks four at a time with records sized from the model, and its DC deck drops the comparators (design note 36). The pairing bench runs its 12 decks six at a time.
     - model at tt: 46 s. .ci/run on a clean clone with an empty HOME on 8 cores: green in 15 min 1 s (weyro spec 790 s, faults 90 s). Met.
   * - L6
     - make osc, the main job, stopped on a fresh clone because nothing drew the core's layout.
     - blocks the main job
     - osc depends on layout, which installs the klayout module where the interpreter lacks it and draws the core.
     - make osc on a fresh clone with an empty HOME: draws the core, then prints 4.495 MHz and 83.1 uA at tt. Met.
   * - Q1
     - Three ranges that each span 1.3 do not reach 2.1, because the ranges share one bank and the reach is 1 + N*s.
     - blocks the pairing goals
     - The unit was sized from the span at the six pairings. N = 183 units (63 + 60 + 60), step s near 0.58% at ff with passives high (range at that pairing: 233.7 to 482.6 ns).
     - model: largest step 0.59% (ss_cold), monotonic at every corner. trimmed at the six pairings: half step at most 0.28%.
   * - Q2
     - A maximal-length sequence allows only a few spread amplitudes.
     - blocks the spread depth
     - The pseudo-random profile maps one 5-bit sequence (x^5 + x^3 + 1) through the odd map 16 + round(A·(s - 16)/15), halves away from zero, so its 31 levels average the centre for every A from 1 to 15 (rtl/spread.sv, tools/spectrum.py).
     - logic bench of signoff run: tb_spread checks the mean and the mapped levels of every sweep for the 12 table entries at DWELL 1 and the production dwell, 0 failures. Model bench: pseudo-random reduction 6.9 to 11.5 dB at the fundamental, a missed stretch figure (design note 49). Met for the depth; the reduction is listed as pending.
   * - Q3
     - One spread amplitude per range cannot hold the depth window.
     - risks the spread depth
     - The amplitude comes from the range and TRIM[5:4], 6 to 12 levels (datasheet, section 10.2), chosen from the model's unit share at the three corners.
     - model bench of signoff run: depth 2.68% to 3.81% at codes 0, 31, 32 and 63 of every range at the three corners. spread bench (co-simulation, extracted core): 2.68% to 3.82% at code 0 of range 0 and code 63 of range 2, sweep mean within 0.01%. Met.
   * - Q4
     - The overlap deck counted 21 edges after 4 us in a 12 us run, too few for a slow range's code 63 at ff with passives high.
     - risks the overlap row
     - The range and overlap decks run for 14 us and count 15 periods from 4 us. The slowest setting runs at 483 ns a period at ff with passives high.
     - pairing at ff with passives high: every run measured, overlaps 1.27% and 1.11%. Met.
   * - M1
     - The drift is thinnest at a pairing that no run visited: fs with passives high read -2.55% at 125 C, because the loop delay 2·(tdL + tdH) rose about 2.3 ns from -40 to 125 C, more where the PMOS is slow.
     - risks drift on real dies
     - Flatter delay: lvt mirror loads and gain units in cmp_low, short gain units and a steeper tail in cmp_high, a narrow clamp pair in cmp_high (design notes 38 to 40 and 42). The trimmed and cmp_delay benches run at the ten pairings in make crossings, with an own goal of 2.25% on the drift.
     - make crossings (extracted core): drift at the ten pairings within -1.25% (sf with passives high, 125 C), fs with passives high -0.98%. Goal met. Delay bench of signoff run: the loop delay moves up to +2.17 ns over temperature and up to +1.07 ns over supply against the own rows of 1 and 0.5 ns, missed after three recorded attempts and listed as pending.
   * - M2
     - The drift rested on 31% head resistance in RH, which the kit models with no coefficient; with heads at the body's coefficient the trimmed die at tt read -4.16% at 125 C.
     - risks drift on silicon
     - RH keeps 11% of its resistance in heads (96 segments of 7.43 um), with VL near 0.60 V and VH near 1.04 V (design note 41). tools/heads.py replaces the what-if script as the own heads bench.
     - heads bench of signoff run at tt: -1.26%, -2.54% and -2.64% with the kit's, the body's and the commented heads, each within the own 3% rows. make crossings at sf with passives high: -1.25%, -2.55% and -2.69%. Met.
   * - M4
     - The jitter estimate (257 to 280 ps) misses the 100 ps stretch row, held by the comparators.
     - minor, stretch row
     - None. The flat delay's short gain stages raised the comparators' part (design note 44).
     - jitter bench of signoff run: 306 ps at tt, 337 ps at ss_cold, 299 ps at ff_hot; comparators 238 ps at tt. Missed, listed as pending.
   * - M8
     - Mismatch multiplied the hot drift where the PMOS is slow: eight samples at fs with passives high read -1.91% to -4.31% at 125 C, and the supply row missed at 1.62 V for three of eight samples at sf with passives low.
     - fails the drift and supply rows on real dies
     - The flatter delay takes most of the slope away. The hot offset of cmp_high at fs came from its lvt clamp pair leaking, which the narrow pair removes (design note 42). The trimmed bench runs eight fixed-seed samples at tt, fs and sf with passives high, sf with passives low and ss with passives high in make crossings, and the delay bench eight samples at sf with passives high.
     - make crossings (core with the spread bank): 40 trimmed samples, drift within -1.75% (sf with passives high, seed 4, -40 C) and supply within -0.77% (ss with passives high, seed 6), fs with passives high -0.46% to -1.18% at 125 C. Goals met. Loop delay samples +1.69 to +3.07 ns over temperature, missed with the nominal die's rows.
   * - N2
     - A head share near 16% fails the drift row with the kit's commented head model.
     - risks drift on silicon
     - The share is 11%, set from all three head models (design note 41, four legs tried).
     - The heads rows of M2. Met.
   * - N5
     - The flat-delay rule and the ten-pairing drift live outside CI, and CI's corners never run slow PMOS hot.
     - risks drift at fs with passives high
     - The delay bench runs in CI with no corners of its own, at sf and fs with passives high and low, -40, 27 and 125 C, 1.62 and 1.98 V, codes 0 and 63 of the fastest and slowest ranges. make crossings runs again on the extracted cells when each drawn block lands.
     - delay bench of signoff run, 20 runs in 279 s: rows missed as in M1, listed as pending.
   * - T1
     - Off plates float, so their charge moves the clock at a code by up to 0.47% (ss_cold).
     - fails trimmed
     - Off switches held in weak inversion by a replica (design note 51).
     - trimmed: trim_plate_charge 0.15 to 0.27%. Met.

The bits B0 to B2 sit in a block beside their ports rather than at the array's
centre, because a route from the centre would load B0 with more than its own
share (design note 17). Bits 3 to 5 and the coarse units are common-centroid.
The dummy ring has both plates on VSS, so that it adds no unit-type
capacitance to RAMP.
