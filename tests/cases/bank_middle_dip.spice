* ---------------------------------------------------------------------------
* bank_middle_dip.spice    bits 4 and 5 coupled to both coarse nodes
* ---------------------------------------------------------------------------
* With BC1 open (ranges 0 and 1), bit 4 gains 10.3 fF through the second
* coarse capacitor. With BC0 open (range 0), bit 5 gains 9.8 fF through the
* first, which restores the step from code 31 to 32 there. With BC0 grounded
* (ranges 1 and 2), an open bit 5 keeps 9.7 fF, and in range 1 code 31 then
* lies 10.0 fF above code 32. In range 2 bit 4 keeps 9.85 fF when open, so
* both steps at codes 16 and 32 stay positive there.
.subckt core RAMP VSS B0 B1 B2 B3 B4 B5 BC0 BC1 S0 S1 S2 S3 S4
ctiming  RAMP VSS 840f
cb0      RAMP B0  10f
cb1      RAMP B1  20f
cb2      RAMP B2  40f
cb3      RAMP B3  80f
cb4      RAMP B4  160f
cb5      RAMP B5  320f
ccoarse0 RAMP BC0 500f
ccoarse1 RAMP BC1 500f
cx       B4   BC1 10.5f
cy       B5   BC0 10f
cs0      RAMP S0  10f
cs1      RAMP S1  20f
cs2      RAMP S2  40f
cs3      RAMP S3  80f
cs4      RAMP S4  160f
.ends core
