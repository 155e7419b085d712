.. ---------------------------------------------------------------------------
.. loop_gain_1.rst          first attempt at the V-to-I loop gain
.. ---------------------------------------------------------------------------

Loop gain, attempt 1
====================

The own row loop_dc_gain holds the V-to-I loop gain at 100 Hz at 40 dB or
more at every corner, at 1.62 and 1.98 V. Before this attempt the loop had
17 dB at ff, 125 C and 1.62 V, with 36 mV of margin on the OTA output device.

Change: input pair 24/3 (pfet_01v8_lvt), follower four times wider
(1600/0.5), so that its gate sits about 60 mV lower when hot.

Result (loop and bias_op at tt, ss_cold and ff_hot, 1.62 and 1.98 V):
29.9 dB at ff_hot and 1.62 V, 38.8 dB at tt, OTA output margin 0.11 V. The
row stayed missed. The pair's length was too short for the gain, and the
wider follower alone did not lift the feedback device far enough from the
edge of saturation. Design notes, note 13, keeps the account.
