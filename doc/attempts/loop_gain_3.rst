.. ---------------------------------------------------------------------------
.. loop_gain_3.rst          third attempt at the V-to-I loop gain
.. ---------------------------------------------------------------------------

Loop gain, attempt 3
====================

Change, from attempt 2: either a longer pair (24/12), or mirror loads of 1/8
and 1/16 with a follower eight times wider.

Result (loop at ff_hot, 1.62 V): the pair's output conductance when hot did
not fall with length (35.2 dB), and the longest loads moved the follower gate
up by 0.2 V at ff_hot (25.9 to 30.3 dB). Neither was kept.

The five-transistor OTA's feedback device sits between the follower gate
(0.6 V plus the follower's Vgs) and the tail (0.6 V plus the pair's Vsg), so
its Vsd cannot grow when hot at 1.62 V without taking the tail out of
saturation at ss_cold. The specification fixes the five-transistor OTA, so
the row is held out of reach with attempt 2's 37.6 dB. IB cancels in the
frequency, and every frequency row holds at that corner.
