* ---------------------------------------------------------------------------
* bank_missing_port.spice  core without its BC1 port
* ---------------------------------------------------------------------------
.subckt core RAMP VSS B0 B1 B2 B3 B4 B5 BC0 S0 S1 S2 S3 S4
ctiming  RAMP VSS 840f
cb0      RAMP B0  10f
cb1      RAMP B1  20f
cb2      RAMP B2  40f
cb3      RAMP B3  80f
cb4      RAMP B4  160f
cb5      RAMP B5  320f
ccoarse0 RAMP BC0 500f
ccoarse1 RAMP BC1 500f
cs0      RAMP S0  10f
cs1      RAMP S1  20f
cs2      RAMP S2  40f
cs3      RAMP S3  80f
cs4      RAMP S4  160f
.ends core
