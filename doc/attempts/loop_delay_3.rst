.. ---------------------------------------------------------------------------
.. loop_delay_3.rst         third attempt at a flat loop delay
.. ---------------------------------------------------------------------------

Loop delay, attempt 3
=====================

After attempt 2, with cmp_high's gain units at L = 1.25, cmp_high's gain
stage still grew by 0.7 ns from -40 to 125 C at tt, because its tail rose
only 1.4 times over that range while the swings that it must drive grow as
kT/q.

Change: cmp_high's flat offset current raised 1.8 times (xfl 0.42/5.5), so
that its tail rises about 1.9 times from -40 to 125 C, with the start-up kick
doubled (xkick 0.42/10) to keep xm2 sinking more than xfl on the kick alone.
Four settings of the offset current were tried on the driven ramp (xfl
lengths of 10, 8, 7 and 5.5 um): a steeper tail lifted the cold end of the
delay by about as much as it lowered the hot end, and the hot end at fs with
passives high fell below that at tt, so no setting brought every pairing and
both slopes within 1 ns.

Result (delay bench, whole circuit with the extracted core, legs at VL/VH of
0.58): 2·(tdL + tdH) moves by -1.24 to +2.70 ns from 27 C over -40 to 125 C,
the worst +2.70 ns at sf with passives high, code 0 of the fastest range, and
by up to +1.14 ns at 1.62 V, at sf with passives low, code 63 of the slowest
range. The excursion at fs with passives low and 125 C, +11.27 ns before the
three attempts, is +1.72 ns. Both rows stay missed and pending. The delay's
rise at 125 C is 1.1% of the period at worst, which the legs' tilt takes up
(design notes, section 41), and the trimmed drift and supply rows hold at the
ten pairings (crossing runs). Design notes, section 40.
