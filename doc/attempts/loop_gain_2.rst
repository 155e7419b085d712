.. ---------------------------------------------------------------------------
.. loop_gain_2.rst          second attempt at the V-to-I loop gain
.. ---------------------------------------------------------------------------

Loop gain, attempt 2
====================

Change: input pair 16/8, mirror loads 4/8 and a follower six times wider
(2400/0.5). The compensation grew from 0.8 to 1.3 pF, because the larger
follower well added about 0.4 pF at SRC and took the phase margin to 56
degrees.

Result (loop and bias_op at tt, ss_cold and ff_hot, 1.62 and 1.98 V):
37.6 dB at ff_hot and 1.62 V, 43 to 46 dB at every other corner and supply,
OTA output margin 0.16 V, phase margin 66 to 72 degrees. This version is
kept in the product. The row stays missed by 2.4 dB at ff_hot and 1.62 V
alone (design notes, note 13).
