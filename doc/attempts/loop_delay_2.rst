.. ---------------------------------------------------------------------------
.. loop_delay_2.rst         second attempt at a flat loop delay
.. ---------------------------------------------------------------------------

Loop delay, attempt 2
=====================

After attempt 1 the delay of both comparators still grew by about 7% from
27 to 125 C at tt. The stage delays showed where: each first stage slews D2
from its clamped rest level, which lies n·kT/q·ln(I_excess/I_trip) from the
trip and so grows with temperature, and each gain stage waits for D2 to pass
D1 by a few n·kT/q before it drives OUT1.

Change: gain units and replicas of both comparators at L = 0.5 with wider
first-stage loads (12/4 and 12/6), so that the gain stage's gate charge on D2
fell to a quarter for about the same current, and cmp_low's clamp trip
current raised fourfold (xcg 0.42/5), which leaves D2 less to slew.

Result (driven ramp, tt and the four sf and fs pairings): the delay sum fell
by 18% at tt, and the largest excursion over temperature fell to +1.3 ns,
with the supply excursions within 0.3 ns. The design was not kept, because
cmp_high's offset moved to -1.0 mV at tt and -2.1 mV at ff_hot and 125 C
(cmp_delay), outside its own row of 1 mV: a short gain unit has too little
gain to hold the trip on D1 against the difference in DIBL between the units
and their replica. cmp_high's gain units went back to L = 1.25 (-0.71 mV at
ff_hot), and cmp_low kept its short units, whose offset stayed within
-0.51 mV. Design notes, section 39.
