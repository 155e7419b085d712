.. ---------------------------------------------------------------------------
.. loop_delay_1.rst         first attempt at a flat loop delay
.. ---------------------------------------------------------------------------

Loop delay, attempt 1
=====================

The own rows loop_delay_temperature and loop_delay_supply hold the time that
the ramp spends beyond its thresholds each period, 2·(tdL + tdH), within
1 ns of its 27 C value from -40 to 125 C and within 0.5 ns of its 1.8 V value
at 1.62 and 1.98 V, at the sf and fs pairings with passives high and low and
at code 0 of the fastest range and code 63 of the slowest. Before this
attempt the delay bench (whole circuit, extracted core) read +11.27 ns at fs
with passives low and 125 C, and +1.61 ns at sf with passives low and
1.62 V.

Change: cmp_low's mirror load, replica and gain units from nfet_01v8 to
nfet_01v8_lvt, the load at 12/4. D2 can rise only to TAIL less a Vdsat, and
TAIL falls with the input pair's Vsg when hot, so with the regular load D1
sat so high that D2 rose only 80 mV past it at fs and 125 C and the gain
stage took 7.5 ns instead of 4.

Result (stage delays on a driven ramp at tt, fs with passives high, sf and
fs with passives low, -40 to 125 C, 1.62 and 1.98 V): the largest excursion
of 2·(tdL + tdH) fell from +10.3 ns to +2.6 ns (fs with passives low, 125 C),
and the excursion at tt stayed near -1.6 and +2.2 ns. Both rows stayed
missed. Design notes, section 38, keeps the account.
