* ---------------------------------------------------------------------------
* bank_bit5_light.spice    bit 5 half a unit light
* ---------------------------------------------------------------------------
* The smallest step of each range is at code 31, not at the slow end.
.subckt core RAMP VSS B0 B1 B2 B3 B4 B5 BC0 BC1
ctiming  RAMP VSS 1p
cb0      RAMP B0  10f
cb1      RAMP B1  20f
cb2      RAMP B2  40f
cb3      RAMP B3  80f
cb4      RAMP B4  160f
cb5      RAMP B5  315f
ccoarse0 RAMP BC0 500f
ccoarse1 RAMP BC1 500f
.ends core
